source [file join [file dirname [info script]] common.tcl]
start precharge

# rows, bottom to top: substrate tie, bitline hold, equaliser, precharge pair, VDDP and VDD rails
set y_tie 0.0
set y_hold 0.64
set y_hold_gate 0.98
set y_equal 1.66
set y_pre_gate 2.06
set y_pre 2.70
set y_vddp 3.44
set y_vdd 3.88
set x_edge 1.71
set x_bl -1.5

# devices
nmos 0.3 0.13 -0.255 $y_hold
nmos 0.3 0.13 0.255 $y_hold
pmos 0.5 0.13 0 $y_equal
pmos 1.0 0.13 -0.255 $y_pre
pmos 1.0 0.13 0.255 $y_pre

# hold gates
rect poly -0.32 [expr {$y_hold_gate - 0.065}] 0.9 [expr {$y_hold_gate + 0.065}]
foreach x {-0.255 0.255} {
    wire poly 0.13 $x $y_hold $x $y_hold_gate
}
polycontact 0.9 $y_hold_gate horizontal
rect m1 0.82 [expr {$y_hold_gate - 0.08}] 1.2 [expr {$y_hold_gate + 0.14}]

# precharge and equaliser gates
rect poly -0.32 [expr {$y_pre_gate - 0.065}] 0.9 [expr {$y_pre_gate + 0.065}]
foreach x {-0.255 0.255} {
    wire poly 0.13 $x $y_pre_gate $x $y_pre
}
wire poly 0.13 0 $y_equal 0 $y_pre_gate
polycontact 0.9 $y_pre_gate horizontal
rect m1 0.82 [expr {$y_pre_gate - 0.08}] 1.2 [expr {$y_pre_gate + 0.14}]

# bitlines
foreach side {-1 1} {
    set x_line [expr {$side * -$x_bl}]
    wire m2 0.2 $x_line $y_tie $x_line $y_vdd
    foreach {x y} [list 0.51 $y_hold 0.255 $y_equal 0.51 $y_pre] {
        wire m1 0.16 [expr {$side * $x}] $y $x_line $y
        via1 $x_line $y horizontal
    }
}

# rails and ties
wire m1 0.26 0 $y_tie 0 $y_hold
wire m1 0.26 -$x_edge $y_tie $x_edge $y_tie
tie substrate -0.5 0.5 $y_tie
wire m1 0.26 0 $y_pre 0 $y_vddp
wire m1 0.26 -$x_edge $y_vddp $x_edge $y_vddp
wire m1 0.26 -$x_edge $y_vdd $x_edge $y_vdd
tie well -0.5 0.5 $y_vdd
rect nwell -$x_edge [expr {$y_equal - 0.56}] $x_edge [expr {$y_vdd + 0.4}]

# ports
label_on m2 BL $x_bl 0.3
label_on m2 BLB [expr {-$x_bl}] 0.3
label_on m1 PRE_N 0.9 $y_pre_gate
label_on m1 HOLD 0.9 $y_hold_gate
label_on m1 VDDP 1.2 $y_vddp
label_on m1 VDD 1.2 $y_vdd
label_on m1 VSS 1.2 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd"

finish -$x_edge $y_tie $x_edge [expr {$y_vdd + 0.4}]
quit -noprompt
