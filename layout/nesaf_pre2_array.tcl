# Second-stage row, nesaf_pre2_array: the replica, two dummies and the 63 paths' nesaf_pre2 cells
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nesaf_pre2_array.tcl

set PATHS 63

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# the pitch cell, drawn by layout/nesaf_pre2.tcl into the build folder
cd build/layout
snap internal
load nesaf_pre2

# the first array's pitch; the cell's height and port rectangles from its saved layout
set WIDTH 2400
select top cell
lassign [box values] x0 y0 x1 HEIGHT
if {$x0 != 0 || $y0 != 0 || $x1 != $WIDTH} {
    error "nesaf_pre2 is not 12 um wide with its origin at the lower left corner"
}
# A .mag file is in units of 10 nm unless its magscale line says otherwise.
set scale 2
set file [open nesaf_pre2.mag]
foreach line [split [read $file] "\n"] {
    switch -- [lindex $line 0] {
        magscale { set scale [expr {2 * [lindex $line 1] / [lindex $line 2]}] }
        rlabel {
            set PIN([lindex $line 7]) [list [lindex $line 1]]
            foreach value [lrange $line 2 5] { lappend PIN([lindex $line 7]) [expr {$value * $scale}] }
        }
    }
}
close $file
proc pin_x {name} { expr {([lindex $::PIN($name) 1] + [lindex $::PIN($name) 3]) / 2} }

# Column c is at c times the pitch, under the first array's slice c, so each path's inputs sit
# on the risers that leave that slice.
proc column_x {column} { expr {$column * $::WIDTH} }

cellname create nesaf_pre2_array
load nesaf_pre2_array
set columns [list 2 xreplica 3 xdummy_low]
for {set k 1} {$k <= $PATHS} {incr k} { lappend columns [expr {$k + 3}] xpre2_$k }
lappend columns [expr {$PATHS + 4}] xdummy_high
foreach {column name} $columns {
    box values [column_x $column] 0 [column_x $column] 0
    getcell nesaf_pre2 child 0 0
    identify $name
}

# ---------------------------------------------------------------- straps
# VOC1 joins the replica's and the low dummy's inputs, and again the high dummy's, on metal2 just
# inside the bottom edge; RO joins the replica's outputs just inside the top edge. Both stay in the
# row, clear of the rows that abut it.
proc strap {x_list y} {
    foreach x $x_list { via2 $x $y }
    rect metal2 [lindex $x_list 0] [expr {$y - 32}] [lindex $x_list end] [expr {$y + 32}]
}
set Y_VOC1 132
set Y_RO [expr {$HEIGHT - 130}]
set low_inputs {}
foreach column {2 3} {
    foreach net {INP INN} { lappend low_inputs [expr {[column_x $column] + [pin_x $net]}] }
}
set high_column [expr {$PATHS + 4}]
set high_inputs [list [expr {[column_x $high_column] + [pin_x INP]}] [expr {[column_x $high_column] + [pin_x INN]}]]
set replica_outputs [lsort -integer [list [expr {[column_x 2] + [pin_x OUTN]}] [expr {[column_x 2] + [pin_x OUTP]}]]]
strap $low_inputs $Y_VOC1
strap $high_inputs $Y_VOC1
strap $replica_outputs $Y_RO

# ---------------------------------------------------------------- ports
set index 0

# the bands at the row's centre, where the core feeds them
set centre [expr {([column_x 2] + [column_x [expr {$PATHS + 5}]]) / 2}]
foreach net {VDD2 VSS NB2 PB2} {
    lassign $PIN($net) layer x0 y0 x1 y1
    port_rect $net $layer [expr {$centre - 200}] $y0 [expr {$centre + 200}] $y1 [incr index]
}

# VOC1 in two pieces, which the level above joins
set x_low [lindex $low_inputs 1]
port_rect VOC1 metal2 [expr {$x_low + 100}] [expr {$Y_VOC1 - 32}] [expr {$x_low + 300}] [expr {$Y_VOC1 + 32}] [incr index]
set x_high [lindex $high_inputs 0]
port_rect VOC1 metal2 [expr {$x_high + 100}] [expr {$Y_VOC1 - 32}] [expr {$x_high + 300}] [expr {$Y_VOC1 + 32}] $index
set x_replica [lindex $replica_outputs 0]
port_rect RO metal2 [expr {$x_replica + 100}] [expr {$Y_RO - 32}] [expr {$x_replica + 300}] [expr {$Y_RO + 32}] [incr index]

# each path's inputs at the bottom edge, its outputs at the top edge
foreach {prefix pins} {O {INP INN} Q {OUTP OUTN}} {
    for {set k 1} {$k <= $PATHS} {incr k} {
        set x [column_x [expr {$k + 3}]]
        foreach cell_pin $pins side {P N} {
            lassign $PIN($cell_pin) layer x0 y0 x1 y1
            port_rect $prefix$k$side $layer [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1 [incr index]
        }
    }
}

save nesaf_pre2_array
gds write nesaf_pre2_array.gds
if {![info exists KEEP_OPEN]} { quit -noprompt }
