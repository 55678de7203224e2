proc rect {x1 y1 x2 y2 layer} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ring {x1 y1 x2 y2 width layer} {
    rect $x1 $y1 $x2 [expr {$y1 + $width}] $layer
    rect $x1 [expr {$y2 - $width}] $x2 $y2 $layer
    rect $x1 $y1 [expr {$x1 + $width}] $y2 $layer
    rect [expr {$x2 - $width}] $y1 $x2 $y2 $layer
}

# Gate pads of the generated device sit on met1 and alternate bottom and top
proc gate_label {name x y} {
    rect [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] m1
    box ${x}um ${y}um ${x}um ${y}um
    label $name c m1
}

load fc_ota

# ROWS OF units ABBA GROUPS OVER units BAAB GROUPS
set fingers [expr {4 * $units + 2}]
set lower {vss}
set upper {vss}
for {set unit 0} {$unit < $units} {incr unit} {
    lappend lower inp inn inn inp
    lappend upper inn inp inp inn
}
lappend lower vss
lappend upper vss
set right [format %.3f [expr {0.385 + 0.48 * ($fingers - 1) + 1.415}]]

# DEVICES
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XA w 1.0 l 0.15 nf $fingers guard 0 topc 1 botc 1
box 0 3um 0 3um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XB w 1.0 l 0.15 nf $fingers guard 0 topc 1 botc 1

# GUARD RING
ring -1.0 -1.0 $right 5.9 0.34 ptap
ring -1.0 -1.0 $right 5.9 0.34 li
rect -0.915 2.0 -0.745 2.17 ptapc
box -0.83um 3.0um -0.83um 3.0um
label vss c li
if {$ring_gap > 0} {
    box [expr {$right - 0.4}]um 2.5um ${right}um [expr {2.5 + $ring_gap}]um
    erase ptap
}

# GATE LABELS
set rows [list [list 0.165 1.715 $lower] [list 3.165 4.715 $upper]]
foreach row $rows {
    lassign $row bottom top nets
    for {set index 0} {$index < $fingers} {incr index} {
        set x [format %.3f [expr {0.385 + 0.48 * $index}]]
        set y [expr {$index % 2 ? $top : $bottom}]
        gate_label [lindex $nets $index] $x $y
    }
}

gds write $gds_file
quit -noprompt
