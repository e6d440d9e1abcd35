# Second preamplifier stage, nesaf_pre2: a pitch cell 12 um wide whose copies abut into a row
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nesaf_pre2.tcl

# sizes from the sizing calculation
lassign [exec python3 -c {
import sys; sys.path.insert(0, "scripts")
import chain_cells as c
load = {d[0]: d for d in c.second_stage()}["M4"]
print(c.PAIR2_W, c.PAIR2_L, c.TAIL2_W, c.TAIL2_L, load[2], load[3], c.RL2_WIDTH, c.RL2_STRIPS, c.RL2_STRIP_LENGTH)
}] PAIR_W PAIR_L TAIL_W TAIL_L LOAD_W LOAD_L STRIP_W STRIPS STRIP_LENGTH
if {$STRIPS != 2 || $STRIP_W != 0.69} {
    error "the cell is planned for two 0.69 um load strips a side"
}

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# Magic names a cell after the path that it is saved to, so we work in the build folder
file mkdir build/layout
cd build/layout

snap internal

# from metal1 to metal5
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    via4 $x $y
}

# nwell tap, upright, under a metal1 strip
proc well_tap {x y0 y1} {
    rect nsubdiff [expr {$x - 50}] $y0 [expr {$x + 50}] $y1
    rect locali [expr {$x - 40}] [expr {$y0 + 10}] [expr {$x + 40}] [expr {$y1 - 10}]
    rect nsubdiffcont [expr {$x - 17}] [expr {$y0 + 40}] [expr {$x + 17}] [expr {$y1 - 40}]
    rect viali [expr {$x - 17}] [expr {$y0 + 40}] [expr {$x + 17}] [expr {$y1 - 40}]
    rect metal1 [expr {$x - 70}] [expr {$y0 + 10}] [expr {$x + 70}] [expr {$y1 - 10}]
}


# ---------------------------------------------------------------- plan
set WIDTH 2400
set CENTRE 1200

# The pair is one row of six gates on a common diffusion, D M1 M1 M2 M2 D, so M1 and M2 are the
# same shape side by side, each with its drain between its two gates. Every terminal of a dummy
# is on the tail node, so LVS drops it.
set pair_finger [expr {$PAIR_W / 2.0}]
set pair_pitch [expr {[u $PAIR_L] + 58}]
set pair_h [u $pair_finger]

# x plan. The inputs arrive from the first array's output risers, INP at 3.65 um and INN at
# 6.05 um, and climb past the strips in a channel with no strip or metal4 over it. Each side is a
# group of two strips, a supply strip and an output strip, and the right group is the left one
# moved by half the pitch, so along a row every group sees the same neighbours.
set X_INP 730
set X_INN 1210
set STRIP_PITCH 240
set X_SUPPLY_LEFT 260
set X_OUTN [expr {$X_SUPPLY_LEFT + $STRIP_PITCH}]
set X_SUPPLY_RIGHT [expr {$X_SUPPLY_LEFT + $WIDTH / 2}]
set X_OUTP [expr {$X_OUTN + $WIDTH / 2}]
set X_LOAD_LEFT 500
set X_LOAD_RIGHT [expr {$WIDTH - $X_LOAD_LEFT}]
set X_WELL_TAP_LEFT 150
set X_WELL_TAP_RIGHT [expr {$WIDTH - $X_WELL_TAP_LEFT}]
set X_VDD_RIGHT 2140
set X_VSS_STRAP 2310
set x_d1 [expr {$CENTRE - $pair_pitch}]
set x_d2 [expr {$CENTRE + $pair_pitch}]

# y plan, bottom up: load strips, gate row, pair with the pfet loads beside it, PB2, tail lying
# across, tap rail, top edge
set strip_half [expr {([u $STRIP_LENGTH] + 832) / 2}]
set y_strip [expr {60 + $strip_half}]
set y_strip_top [expr {$y_strip + $strip_half}]
set y_head_low [expr {$y_strip - $strip_half + 216}]
set y_head_high [expr {$y_strip + $strip_half - 216}]
set y_pair_bottom [expr {$y_strip_top + 234}]
set y_pair_top [expr {$y_pair_bottom + $pair_h}]
set y_gate [expr {$y_pair_bottom - 62}]
set y_out [expr {$y_pair_bottom + 400}]
set y_load_bottom [expr {$y_pair_bottom + 60}]
set y_load_middle [expr {$y_load_bottom + [u $LOAD_W] / 2}]
set y_pb2 [expr {$y_pair_top + 20}]
set y_tail [expr {$y_pair_top + 186}]
set y_rail [expr {$y_tail + 214}]
set HEIGHT [expr {$y_rail + 100}]

# ---------------------------------------------------------------- devices
device_cell nesaf_pre2_pair sky130_fd_pr__nfet_01v8 \
    [list w $pair_finger l $PAIR_L nf 6 guard 0 topc 0 botc 1]
device_cell nesaf_pre2_tail sky130_fd_pr__nfet_01v8 [list w $TAIL_W l $TAIL_L nf 1 guard 0]
device_cell nesaf_pre2_load sky130_fd_pr__pfet_01v8_lvt \
    [list w $LOAD_W l $LOAD_L nf 1 guard 0 topc 1 botc 0]
device_cell nesaf_pre2_strip sky130_fd_pr__res_high_po_0p69 [list l $STRIP_LENGTH guard 0]

cellname create nesaf_pre2
load nesaf_pre2

# ---------------------------------------------------------------- load strips
# Each side runs from VDD2 at its supply strip's upper head, through the two lower heads, to the
# output at its output strip's upper head.
foreach x [list $X_SUPPLY_LEFT $X_OUTN $X_SUPPLY_RIGHT $X_OUTP] { place nesaf_pre2_strip $x $y_strip }
foreach x [list $X_SUPPLY_LEFT $X_SUPPLY_RIGHT] {
    rect metal1 [expr {$x - 59}] [expr {$y_head_low - 176}] [expr {$x + $STRIP_PITCH + 59}] [expr {$y_head_low + 176}]
}

# ---------------------------------------------------------------- pair
# the generator centres the device on its bounding box, not on its diffusion
place nesaf_pre2_pair $CENTRE [expr {$y_pair_bottom + $pair_h / 2 - 31}]

# gates: M1 and M2 each joined under their drain and taken down at their left gate, away from
# the drain; each dummy to its outer diffusion
foreach x_drain [list $x_d1 $x_d2] {
    rect metal1 [expr {$x_drain - $pair_pitch / 2 - 29}] [expr {$y_pair_bottom - 78}] \
        [expr {$x_drain + $pair_pitch / 2 + 29}] [expr {$y_pair_bottom - 32}]
    via1 [expr {$x_drain - $pair_pitch / 2}] $y_gate
}
foreach side {-1 1} {
    set x_gate [expr {$CENTRE + $side * 5 * $pair_pitch / 2}]
    set x_outer [expr {$CENTRE + $side * 3 * $pair_pitch}]
    rect metal1 [expr {$x_outer - $side * 23}] [expr {$y_pair_bottom - 78}] [expr {$x_gate + $side * 29}] [expr {$y_pair_bottom - 32}]
    rect metal1 [expr {$x_outer - 23}] [expr {$y_pair_bottom - 78}] [expr {$x_outer + 23}] $y_pair_bottom
}

# inputs: metal3 from the bottom edge, over to the gates on metal2
riser $X_INP 0 $y_gate
via2 $X_INP $y_gate
track [expr {$X_INP - 38}] [expr {$x_d1 - $pair_pitch / 2 + 32}] $y_gate
riser $X_INN 0 $y_gate
via2 $X_INN $y_gate
track [expr {$X_INN - 38}] [expr {$x_d2 - $pair_pitch / 2 + 32}] $y_gate

# sources up to the tail's drain
set y_tail_drain [expr {$y_tail - 79}]
foreach k {-3 -2 0 2 3} {
    set x [expr {$CENTRE + $k * $pair_pitch}]
    rect metal1 [expr {$x - 23}] [expr {$y_pair_top - 10}] [expr {$x + 23}] [expr {$y_tail_drain + 23}]
}

# ---------------------------------------------------------------- loads
# M5 (OUTN) left and M4 (OUTP) right of the pair, mirrored, each in an nwell at the cell's edge
# that merges with the neighbour's
set well_bottom [expr {$y_load_bottom - 62}]
set well_top [expr {$y_load_bottom + [u $LOAD_W] + 100}]
set well_edge [expr {$CENTRE - 3 * $pair_pitch - 29 - 68}]
rect nwell 0 $well_bottom $well_edge $well_top
rect nwell [expr {$WIDTH - $well_edge}] $well_bottom $WIDTH $well_top
set load_strip [expr {[u $LOAD_L] / 2 + 29}]
foreach x_load [list $X_LOAD_LEFT $X_LOAD_RIGHT] x_tap [list $X_WELL_TAP_LEFT $X_WELL_TAP_RIGHT] side {1 -1} {
    place nesaf_pre2_load $x_load [expr {$y_load_middle + 36}]
    well_tap $x_tap [expr {$y_load_bottom + 20}] [expr {$y_load_bottom + [u $LOAD_W] - 20}]
    # source and well tap under one plate, gate up to PB2
    set x_source [expr {$x_load - $side * $load_strip}]
    rect metal1 [expr {$x_tap - $side * 70}] [expr {$y_load_bottom + 40}] \
        [expr {$x_source + $side * 23}] [expr {$y_load_bottom + [u $LOAD_W] - 40}]
    rect metal1 [expr {$x_load - 48}] [expr {$y_load_bottom + 441}] [expr {$x_load + 48}] [expr {$y_pb2 + 32}]
    via1 $x_load $y_pb2
    via1 [expr {$x_load + $side * $load_strip}] $y_out
}

# PB2 along the cell just above the pair's drains
track 0 $WIDTH $y_pb2

# ---------------------------------------------------------------- outputs
# drains, pfet drains and output strips on one metal2 track a side; metal3 from the output
# strip's upper head to the top edge
via1 $x_d1 $y_out
via1 $x_d2 $y_out
track [expr {$X_OUTN - 38}] [expr {$x_d1 + 32}] $y_out
track [expr {$x_d2 - 32}] [expr {$X_LOAD_RIGHT - $load_strip + 32}] $y_out
foreach x [list $X_OUTN $X_OUTP] {
    via1 $x $y_head_high
    via2 $x $y_head_high
    riser $x [expr {$y_head_high - 40}] $HEIGHT
    via2 $x $y_out
}

# ---------------------------------------------------------------- tail
# one 7.5 um finger lying across the cell, drain down to the pair's sources, source up to the
# rail; drawn whole because narrower fingers carry less current in the kit's models than the
# schematic's device at the same NB2
place nesaf_pre2_tail $CENTRE $y_tail 90
set tail_end [expr {[u $TAIL_W] / 2}]
set y_tail_source [expr {$y_tail + 79}]
rect metal1 [expr {$CENTRE - $tail_end}] $y_tail_source [expr {$CENTRE + $tail_end}] $y_rail
track 0 $WIDTH $y_tail
foreach side {-1 1} {
    via1 [expr {$CENTRE + $side * ($tail_end + 70)}] $y_tail
}

# ---------------------------------------------------------------- supplies
# VSS on metal4 and metal5 over the strips, VDD2 on metal5 over the pair. Metal4 leaves the
# inputs' channel open, because a plate over an input line would load it. The bands are as wide
# as the cell allows: a row of 66 cells is fed at its centre, and each tail's current falls as VSS
# rises under it.
set VSS_M4 [list 80 [expr {$y_head_high - 450}]]
set VSS_M5 [list 320 [expr {$y_head_high - 520}]]
set VDD_M5 [list [expr {$y_head_high - 200}] [expr {$HEIGHT - 160}]]
set CHANNEL {530 1410}

tap 0 $WIDTH $y_rail

lassign $VSS_M4 y0 y1
rect metal4 0 $y0 [lindex $CHANNEL 0] $y1
rect metal4 [lindex $CHANNEL 1] $y0 $WIDTH $y1
lassign $VSS_M5 y0 y1
rect metal5 0 $y0 $WIDTH $y1
foreach {x0 x1} [list 50 [expr {[lindex $CHANNEL 0] - 40}] [expr {[lindex $CHANNEL 1] + 40}] [expr {$WIDTH - 50}]] {
    rect via4 $x0 [expr {$y0 + 24}] $x1 [expr {$y1 - 24}]
}

# the rail down to the band on one metal3 strap
via1 $X_VSS_STRAP $y_rail
via2 $X_VSS_STRAP $y_rail
rect metal3 [expr {$X_VSS_STRAP - 50}] [expr {[lindex $VSS_M4 1] - 100}] [expr {$X_VSS_STRAP + 50}] $y_rail
via3 $X_VSS_STRAP [expr {[lindex $VSS_M4 1] - 60}]

# VDD2: the supply strips' upper heads and the loads' plates
lassign $VDD_M5 y0 y1
rect metal5 0 $y0 $WIDTH $y1
stack $X_SUPPLY_LEFT $y_head_high
via1 $X_SUPPLY_LEFT $y_load_middle
via2 $X_SUPPLY_LEFT $y_load_middle
riser $X_SUPPLY_LEFT $y_head_high $y_load_middle
stack $X_SUPPLY_RIGHT $y_head_high
stack $X_VDD_RIGHT $y_load_middle

# ---------------------------------------------------------------- labels
set index 0
lassign $VDD_M5 y0 y1
port_rect VDD2 metal5 1000 $y0 1400 $y1 [incr index]
lassign $VSS_M5 y0 y1
port_rect VSS metal5 1000 $y0 1400 $y1 [incr index]
port_rect INP metal3 [expr {$X_INP - 30}] 0 [expr {$X_INP + 30}] 60 [incr index]
port_rect INN metal3 [expr {$X_INN - 30}] 0 [expr {$X_INN + 30}] 60 [incr index]
port_rect NB2 metal2 0 [expr {$y_tail - 32}] 200 [expr {$y_tail + 32}] [incr index]
port_rect PB2 metal2 0 [expr {$y_pb2 - 32}] 200 [expr {$y_pb2 + 32}] [incr index]
port_rect OUTP metal3 [expr {$X_OUTP - 30}] [expr {$HEIGHT - 60}] [expr {$X_OUTP + 30}] $HEIGHT [incr index]
port_rect OUTN metal3 [expr {$X_OUTN - 30}] [expr {$HEIGHT - 60}] [expr {$X_OUTN + 30}] $HEIGHT [incr index]

# the tail node, for probes on the extracted netlist
box values [expr {$CENTRE - 23}] [expr {$y_pair_top + 80}] [expr {$CENTRE + 23}] [expr {$y_pair_top + 120}]
label S c metal1

save nesaf_pre2
gds write nesaf_pre2.gds
if {![info exists KEEP_OPEN]} { quit -noprompt }
