# First preamplifier array, nesaf_pre1_array: 71 slices of nesaf_pre1 and the averaging termination
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nesaf_pre1_array.tcl

# sizes: pair and finger counts here, tail and resistors from the sizing calculation
set PAIR_W 8.0
set PAIR_L 0.23
set PAIR_FINGERS 2
set TAIL_FINGERS 2
set SLICES 71
# name of the tail-node labels in the top cell
if {![info exists TAIL_LABEL]} { set TAIL_LABEL "xs%d.%s" }
lassign [exec python3 -c {
import sys; sys.path.insert(0, "scripts")
import chain_cells as c
print(c.TAIL1_W, c.TAIL1_L, c.R1_LENGTH, c.RAVG_LENGTH, c.RTERM_LENGTH)
}] TAIL_W TAIL_L R1_LENGTH RAVG_LENGTH RTERM_LENGTH

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# Magic names a cell after the path that it is saved to, so we work in the build folder
file mkdir build/layout
cd build/layout

snap internal

# One nfet finger whose diffusion is centred on (x, y), gate contact on one end. Returns the x of
# its left and right strips and the y of its gate pad.
proc finger {x y w l gate_end} {
    set name [expr {$gate_end eq "top" ? "$::FINGER($w,$l)_up" : "$::FINGER($w,$l)_down"}]
    # the generator centres the device on its bounding box, not on its diffusion
    place $name $x [expr {$gate_end eq "top" ? $y + 31 : $y - 31}]
    set half [u [expr {$w / 2.0}]]
    set strip [expr {[u [expr {$l / 2.0}]] + 29}]
    set pad [expr {$gate_end eq "top" ? $y + $half + 55 : $y - $half - 55}]
    return [list [expr {$x - $strip}] [expr {$x + $strip}] $pad]
}

# A dummy finger: gate, source and drain under one metal1 plate, joined to the rail at rail_y
proc dummy_finger {x y w l gate_end rail_y} {
    finger $x $y $w $l $gate_end
    set half [expr {[u [expr {$w / 2.0}]] + 80}]
    set side [expr {[u [expr {$l / 2.0}]] + 52}]
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half}]
    if {$rail_y > $top} { set top $rail_y }
    if {$rail_y < $bottom} { set bottom $rail_y }
    rect metal1 [expr {$x - $side}] $bottom [expr {$x + $side}] $top
}

# res_high_po 1.41 um strip centred on (x, y); returns its terminal pads' centres (bottom, top)
proc strip {x y length} {
    place $::STRIP($length) $x $y
    set half [expr {([u $length] - 32) / 2}]
    return [list [expr {$y - $half - 2 - 210}] [expr {$y + $half + 2 + 210}]]
}
proc strip_half {length} { expr {([u $length] - 32) / 2 + 432} }

# dummy strip: both terminals and the body under metal1, down to the rail at rail_y
proc dummy_strip {x y length rail_y} {
    strip $x $y $length
    set half [strip_half $length]
    rect metal1 [expr {$x - 131}] $rail_y [expr {$x + 131}] [expr {$y + $half - 6}]
}

# ---------------------------------------------------------------- slice
set pair_w [expr {$PAIR_W / $PAIR_FINGERS}]
set tail_w [expr {$TAIL_W / $TAIL_FINGERS}]
if {$pair_w < 4.0 || $PAIR_FINGERS != 2 || $TAIL_FINGERS != 2} {
    error "the slice is planned for two fingers a device, each at least 4 um wide"
}
set pair_h [u $pair_w]
set tail_h [u $tail_w]

# x plan
set WIDTH 2400
set PAIR_X {450 750 1050 1350 1650 1950}
set TAIL_X {400 720 1040 1360 1680 2000}
set RES_X {1000 1378 1756 2134}
# metal3 risers
# The two outputs' risers lie apart, with the tail nodes' between them, to keep their coupling low.
array set RISER {INP 90 REFA 250 REFB 410 INN 570 OUTP 730 SA 890 SB 1050 OUTN 1210}

# y plan, bottom up: rail, tails, gate tracks of the lower row, lower row, rail, upper row,
# its gate tracks, rail, averaging resistors, loads, VDD1
set y_rail0 90
set y_tail [expr {$y_rail0 + 190 + $tail_h / 2}]
set y_nb1 [expr {$y_tail + $tail_h / 2 + 180}]
set y_gate2 [expr {$y_nb1 + 140}]
set gate_pitch 110
set y_row2 [expr {$y_gate2 + 3 * $gate_pitch + 130 + $pair_h / 2}]
set y_rail1 [expr {$y_row2 + $pair_h / 2 + 150}]
set y_row1 [expr {$y_rail1 + 150 + $pair_h / 2}]
set y_gate1 [expr {$y_row1 + $pair_h / 2 + 180}]
set y_rail2 [expr {$y_gate1 + 3 * $gate_pitch + 150}]
set avg_half [strip_half $RAVG_LENGTH]
set load_half [strip_half $R1_LENGTH]
set y_avg [expr {$y_rail2 + 160 + $avg_half}]
set y_load [expr {$y_avg + $avg_half + 120 + $load_half}]
set y_vdd [expr {$y_load + $load_half - 216}]
set HEIGHT [expr {$y_load + $load_half + 150}]

# Gate track order of each input row, nearest first. A tap is REFA in one slice and REFB in its
# mirror slice, so with REFA beside INP and REFB beside INN every tap couples equally to both
# inputs, and a differential input step injects no common charge into the string.
set GATE_ORDER {INP REFA REFB INN}

# device cells
foreach {w l name} [list $pair_w $PAIR_L nesaf_pre1_pair $tail_w $TAIL_L nesaf_pre1_tail] {
    set FINGER($w,$l) $name
    device_cell ${name}_up sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 0 botc 0]
    device_cell ${name}_down sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 0 topc 0]
}
foreach {length name} [list $R1_LENGTH nesaf_pre1_load $RAVG_LENGTH nesaf_pre1_average $RTERM_LENGTH nesaf_pre1_end] {
    if {[info exists STRIP($length)]} { continue }
    set STRIP($length) $name
    device_cell $name sky130_fd_pr__res_high_po_1p41 [list l $length guard 0]
}

cellname create nesaf_pre1
load nesaf_pre1

# rails and taps
foreach y [list $y_rail0 $y_rail1 $y_rail2] { tap 0 $WIDTH $y }

# tails: D M5 M6 M6 M5 D, sources to the rail below, gates on NB1
set y_sa_tail [expr {$y_tail - $tail_h / 4}]
set y_sb_tail [expr {$y_tail + $tail_h / 4}]
foreach x $TAIL_X net {DUMMY SA SB SB SA DUMMY} {
    if {$net eq "DUMMY"} {
        dummy_finger $x $y_tail $tail_w $TAIL_L top $y_rail0
        continue
    }
    lassign [finger $x $y_tail $tail_w $TAIL_L top] left right pad
    rect metal1 [expr {$left - 23}] $y_rail0 [expr {$left + 23}] $y_tail
    rect metal1 [expr {$x - 29}] $pad [expr {$x + 29}] $y_nb1
    via1 $x $y_nb1
    via1 $right [expr {$net eq "SA" ? $y_sa_tail : $y_sb_tail}]
}
track 0 $WIDTH $y_nb1
track 300 2120 $y_sa_tail
track 300 2120 $y_sb_tail
via2 $RISER(SA) $y_sa_tail
via2 $RISER(SB) $y_sb_tail

# input rows, common-centroid per pair: upper row M1 M2 M3 M4, lower row M2 M1 M4 M3
array set DEVICE {
    M1 {INP SA OUTN} M2 {REFA SA OUTP} M3 {INN SB OUTP} M4 {REFB SB OUTN}
}
set rows [list \
    [list $y_row1 top $y_gate1 $gate_pitch $y_rail1 {DUMMY M1 M2 M3 M4 DUMMY}] \
    [list $y_row2 bottom [expr {$y_gate2 + 3 * $gate_pitch}] [expr {-$gate_pitch}] $y_rail1 {DUMMY M2 M1 M4 M3 DUMMY}]]
foreach row $rows {
    lassign $row y_row end y_first step rail devices
    set quarter [expr {$pair_h / 4}]
    array set body [list SA [expr {$y_row - 3 * $quarter / 2}] OUTP [expr {$y_row - $quarter / 2}] \
        SB [expr {$y_row + $quarter / 2}] OUTN [expr {$y_row + 3 * $quarter / 2}]]
    # each track spans only its own vias
    foreach net {SA SB OUTP OUTN} { set span($net) [list $RISER($net) $RISER($net)] }
    array set gate_y {}
    foreach net $GATE_ORDER index {0 1 2 3} {
        set gate_y($net) [expr {$y_first + $index * $step}]
    }
    foreach x $PAIR_X name $devices {
        if {$name eq "DUMMY"} {
            dummy_finger $x $y_row $pair_w $PAIR_L $end $rail
            continue
        }
        lassign $DEVICE($name) gate source drain
        lassign [finger $x $y_row $pair_w $PAIR_L $end] left right pad
        rect metal1 [expr {$x - 29}] $pad [expr {$x + 29}] $gate_y($gate)
        via1 $x $gate_y($gate)
        via1 $left $body($source)
        via1 $right $body($drain)
        foreach net [list $source $drain] x_via [list $left $right] {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x_via)}] [expr {max($high, $x_via)}]]
        }
    }
    foreach net {SA SB OUTP OUTN} {
        lassign $span($net) low high
        track [expr {$low - 38}] [expr {$high + 38}] $body($net)
    }
    foreach net {INP INN} { track 0 $WIDTH $gate_y($net) }
    foreach net {REFA REFB} { track 52 2000 $gate_y($net) }
    foreach net {REFA REFB INP INN} { via2 $RISER($net) $gate_y($net) }
    foreach net {SA SB OUTP OUTN} { via2 $RISER($net) $body($net) }
    set ROW_Y($y_row) [array get body]
    set GATE_Y($y_row) [array get gate_y]
}
array set upper $ROW_Y($y_row1)
array set lower $ROW_Y($y_row2)
array set upper_gate $GATE_Y($y_row1)
array set lower_gate $GATE_Y($y_row2)

# resistors: D R3 R4 D under D R1 R2 D
lassign $RES_X x_dummy_left x_p x_n x_dummy_right
foreach x [list $x_dummy_left $x_dummy_right] {
    dummy_strip $x $y_avg $RAVG_LENGTH $y_rail2
    dummy_strip $x $y_load $R1_LENGTH [expr {$y_avg + $avg_half - 6}]
}
lassign [strip $x_p $y_avg $RAVG_LENGTH] avg_bottom avg_top
strip $x_n $y_avg $RAVG_LENGTH
lassign [strip $x_p $y_load $R1_LENGTH] load_bottom load_top
strip $x_n $y_load $R1_LENGTH

# load and averaging joined on metal1: the slice's own output node
foreach x [list $x_p $x_n] {
    rect metal1 [expr {$x - 131}] [expr {$avg_top - 200}] [expr {$x + 131}] [expr {$load_bottom + 200}]
}
set y_out_p [expr {$avg_top}]
set y_out_n [expr {$load_bottom}]
via1 $x_p $y_out_p
track $RISER(OUTP) $x_p $y_out_p
via2 $RISER(OUTP) $y_out_p
via1 $x_n $y_out_n
track $RISER(OUTN) $x_n $y_out_n
via2 $RISER(OUTN) $y_out_n

# averaging ends leave on the right and arrive from the left at the neighbour's output node
set y_avg_p [expr {$avg_bottom - 110}]
set y_avg_n [expr {$avg_bottom + 110}]
via1 $x_p $y_avg_p
track $x_p $WIDTH $y_avg_p
via1 $x_n $y_avg_n
track $x_n $WIDTH $y_avg_n
track 0 [expr {$RISER(OUTP) + 38}] $y_avg_p
via2 $RISER(OUTP) $y_avg_p
track 0 [expr {$RISER(OUTN) + 38}] $y_avg_n
via2 $RISER(OUTN) $y_avg_n

# VDD1 on the loads' upper terminals, a 4 um band on metal2 to metal4 along the array
set y_vdd $load_top
set y_top [expr {$y_vdd + 500}]
foreach x [list $x_p $x_n] { via1 $x $y_vdd }
foreach layer {metal2 metal4} {
    rect $layer 0 [expr {$y_vdd - 300}] $WIDTH $y_top
}
# The output risers leave through the band to the second stages above it, so the band's metal3
# and its vias stop 0.4 um short of each riser (wide metal3 spacing).
set edges [list 0]
foreach net {OUTP OUTN} { lappend edges [expr {$RISER($net) - 110}] [expr {$RISER($net) + 110}] }
lappend edges $WIDTH
foreach {left right} $edges {
    rect metal3 $left [expr {$y_vdd - 300}] $right $y_top
    rect via2 [expr {$left + 40}] [expr {$y_vdd - 250}] [expr {$right - 40}] [expr {$y_vdd + 450}]
    rect via3 [expr {$left + 60}] [expr {$y_vdd - 230}] [expr {$right - 60}] [expr {$y_vdd + 430}]
}
# and on metal5, whose 0.0285 ohm/sq carries the array's 8 mA along its 862 um
rect metal5 0 [expr {$y_vdd - 300}] $WIDTH $y_top
rect via4 100 [expr {$y_vdd - 200}] [expr {$WIDTH - 100}] [expr {$y_vdd + 400}]

# VSS under the tails: the bottom rail strapped to metal2, and through metal3 clear of the
# reference risers to a metal4 band over the tails, which carry the array's whole current
rect metal2 0 -150 $WIDTH 440
rect via1 40 [expr {$y_rail0 - 40}] [expr {$WIDTH - 40}] [expr {$y_rail0 + 40}]
rect metal3 520 -100 [expr {$WIDTH - 40}] 390
rect via2 560 -60 [expr {$WIDTH - 80}] 350
rect metal4 0 -150 $WIDTH 1600
rect via3 570 -50 [expr {$WIDTH - 90}] 340
# the tails' current sets their gate drive, so VSS also runs on metal5 over the metal4 band
rect metal5 0 -150 $WIDTH 1600
rect via4 100 -50 [expr {$WIDTH - 100}] 1500

# risers
riser $RISER(REFA) 0 $upper_gate(REFA)
riser $RISER(REFB) 0 $upper_gate(REFB)
riser $RISER(INP) $lower_gate(INP) $upper_gate(INP)
riser $RISER(INN) $lower_gate(INN) $upper_gate(INN)
riser $RISER(SA) $y_sa_tail $upper(SA)
riser $RISER(SB) $y_sb_tail $upper(SB)
riser $RISER(OUTP) $lower(OUTP) $y_out_p
riser $RISER(OUTN) $lower(OUTN) $y_out_n


# slice labels, so that inner nets keep their schematic names after extraction
foreach {net x y layer} [list SA $RISER(SA) $y_sa_tail metal3 SB $RISER(SB) $y_sb_tail metal3 \
    OUTP $RISER(OUTP) $upper(OUTP) metal3 OUTN $RISER(OUTN) $upper(OUTN) metal3] {
    box values $x $y $x $y
    label $net c $layer
}
save nesaf_pre1

# ---------------------------------------------------------------- array
cellname create nesaf_pre1_array
load nesaf_pre1_array
for {set i 0} {$i < $SLICES} {incr i} {
    place nesaf_pre1 [expr {$i * $WIDTH}] 0
    identify xs$i
}
set right [expr {$SLICES * $WIDTH}]
set last [expr {$SLICES - 1}]

# Reference channel under the slices. Slice i takes T(i) on its REFA pair and T(70 - i) on its
# REFB pair, so each tap joins two slices placed symmetrically about the centre, one track a tap.
set track_pitch 120
for {set j 0} {$j < $SLICES} {incr j} {
    set y [expr {-250 - $j * $track_pitch}]
    set x_a [expr {$j * $WIDTH + $RISER(REFA)}]
    set x_b [expr {($last - $j) * $WIDTH + $RISER(REFB)}]
    foreach x [list $x_a $x_b] {
        riser $x [expr {$y - 40}] 0
        via2 $x $y
    }
    track [expr {min($x_a, $x_b) - 38}] [expr {max($x_a, $x_b) + 38}] $y
    set T_Y($j) $y
    set T_X($j) [expr {min($x_a, $x_b)}]
}
set y_channel [expr {-250 - $SLICES * $track_pitch}]

# Cross termination of the averaging line: end strips left of slice 0, joined to its output
# node (D0P, D0N) at the top and, through two returns under the channel, to the far end's
# averaging terminals (ENDN, ENDP) at the bottom
set x_t1 -1100
set x_t2 -700
set end_half [strip_half $RTERM_LENGTH]
set y_end [expr {$avg_bottom - $end_half + 216}]
lassign [strip $x_t1 $y_end $RTERM_LENGTH] t1_bottom t1_top
lassign [strip $x_t2 $y_end $RTERM_LENGTH] t2_bottom t2_top
track $x_t1 0 $y_avg_p
via1 $x_t1 $y_avg_p
track $x_t2 0 $y_avg_n
via1 $x_t2 $y_avg_n

set y_return_p [expr {$y_channel - 250}]
set y_return_n [expr {$y_return_p - 200}]
proc column2 {x y0 y1} { rect metal2 [expr {$x - 32}] [expr {min($y0, $y1) - 32}] [expr {$x + 32}] [expr {max($y0, $y1) + 32}] }
# ENDP to the lower terminal of T2
track $right [expr {$right + 400}] $y_avg_p
column2 [expr {$right + 400}] $y_avg_p $y_return_p
track $x_t2 [expr {$right + 400}] $y_return_p
column2 $x_t2 $y_return_p $t2_bottom
via1 $x_t2 $t2_bottom
# ENDN to the lower terminal of T1
track $right [expr {$right + 800}] $y_avg_n
column2 [expr {$right + 800}] $y_avg_n $y_return_n
track $x_t1 [expr {$right + 800}] $y_return_n
column2 $x_t1 $y_return_n $t1_bottom
via1 $x_t1 $t1_bottom

# ---------------------------------------------------------------- ports
# a label sits on a copy of the wire under it, as wide as that wire
proc port_label {name layer x y index {half 32}} {
    port_rect $name $layer [expr {$x - 100}] [expr {$y - $half}] [expr {$x + 100}] [expr {$y + $half}] $index
}
set index 0
# the supplies on their metal5 bands at the array's centre, where the core joins them, so that
# neither band carries more than half the array's current for half its length
set centre [expr {$SLICES * $WIDTH / 2}]
port_label VDD1 metal5 $centre [expr {$y_vdd + 100}] [incr index] 400
port_label VSS metal5 $centre 725 [incr index] 875
port_label VINP metal2 100 $upper_gate(INP) [incr index]
port_label VINN metal2 100 $upper_gate(INN) [incr index]
port_label NB1 metal2 100 $y_nb1 [incr index]
for {set j 0} {$j < $SLICES} {incr j} {
    port_label T$j metal2 $T_X($j) $T_Y($j) [incr index]
}
# The 63 paths' outputs leave on their risers, continued up through the band's gaps to the top
# edge, where the second stages take them. The dummy slices' risers stop at their output nodes,
# because the replica and the dummy second stages above them take their inputs from VOC1.
for {set k 1} {$k <= 63} {incr k} {
    foreach side {P N} net {OUTP OUTN} y_out [list $y_out_p $y_out_n] {
        set x [expr {($k + 3) * $WIDTH + $RISER($net)}]
        riser $x $y_out $y_top
        box values [expr {$x - 30}] [expr {$y_top - 60}] [expr {$x + 30}] $y_top
        paint metal3
        label O$k$side c metal3
        port make [incr index]
    }
}

# tail nodes of every slice, for probes on the extracted netlist
for {set i 0} {$i < $SLICES} {incr i} {
    foreach net {SA SB} y [list $y_sa_tail $y_sb_tail] {
        set x [expr {$i * $WIDTH + $RISER($net)}]
        box values [expr {$x - 30}] [expr {$y - 60}] [expr {$x + 30}] [expr {$y + 60}]
        paint metal3
        label [format $TAIL_LABEL $i [string tolower $net]] c metal3
    }
}

save nesaf_pre1_array
gds write nesaf_pre1_array.gds
if {![info exists KEEP_OPEN]} { quit -noprompt }
