source [file join [file dirname [info script]] common.tcl]
start bitcell

# rows, bottom to top: substrate tie, footer, read pair, access and pull-down, pull-up, well tie
set y_tie 0.0
set y_foot 0.865
set y_read 1.77
set y_qb_strap 2.25
set y_core 2.65
set y_q_strap 3.08
set y_up 3.57
set y_top 4.13
set x_edge 1.71
set x_bl -1.5
set pitch {gate_to_diffcont 0.275}

# devices
nmos 0.3 0.13 -1.02 $y_core 0 $pitch
nmos 0.3 0.13 -0.34 $y_core 0 $pitch
nmos 0.3 0.13 0.34 $y_core 0 $pitch
nmos 0.3 0.13 1.02 $y_core 0 $pitch
pmos 0.15 0.13 -0.34 $y_up 0 $pitch
pmos 0.15 0.13 0.34 $y_up 0 $pitch
nmos 0.5 0.13 -0.34 $y_read 0 $pitch
nmos 0.5 0.13 0.34 $y_read 0 $pitch
nmos 0.6 0.13 0 $y_foot 90

# gate lines through read pair, pull-down and pull-up
foreach x {-0.34 0.34} {
    wire poly 0.13 $x $y_read $x $y_up
}
polycontact -0.34 $y_qb_strap horizontal
polycontact 0.34 $y_q_strap

# storage nodes
wire m1 0.16 -0.68 $y_core -0.68 $y_up
wire m1 0.16 -0.68 $y_q_strap 0.34 $y_q_strap
wire m1 0.16 0.68 [expr {$y_qb_strap - 0.08}] 0.68 $y_up
wire m1 0.16 0.76 $y_qb_strap -0.47 $y_qb_strap

# write word line, poly up to a stack beside each access gate
foreach side {-1 1} {
    set x [expr {$side * 1.02}]
    wire poly 0.13 $x $y_core $x $y_q_strap
    polycontact $x $y_q_strap
    set x_via [expr {$side * 1.06}]
    wire m1 0.16 $x $y_q_strap $x_via $y_q_strap
    via1 $x_via $y_q_strap
    rect m1 [expr {$side * 0.94}] [expr {$y_q_strap - 0.13}] [expr {$side * 1.165}] [expr {$y_q_strap + 0.28}]
    rect m2 [expr {$x_via - 0.1}] [expr {$y_q_strap - 0.36}] [expr {$x_via + 0.1}] [expr {$y_q_strap + 0.36}]
    via2 $x_via $y_q_strap
}
wire m3 0.2 -$x_edge $y_q_strap $x_edge $y_q_strap

# read word line on the footer gate
rect poly 0.3 [expr {$y_foot - 0.065}] 0.52 [expr {$y_foot + 0.065}]
polycontact 0.52 $y_foot
via1 0.52 $y_foot
rect m1 0.415 [expr {$y_foot - 0.145}] 0.8 [expr {$y_foot + 0.145}]
rect m2 0.42 [expr {$y_foot - 0.36}] 0.62 [expr {$y_foot + 0.36}]
via2 0.52 $y_foot
wire m3 0.2 -$x_edge $y_foot $x_edge $y_foot

# footer node and its source
wire m1 0.16 0 [expr {$y_foot + 0.255}] 0 $y_read
wire m1 0.26 0 $y_tie 0 [expr {$y_foot - 0.255}]

# bitlines
foreach side {-1 1} {
    set x_line [expr {$side * -$x_bl}]
    wire m2 0.2 $x_line $y_tie $x_line $y_top
    wire m1 0.16 [expr {$side * 1.36}] $y_core $x_line $y_core
    via1 $x_line $y_core
    rect m1 [expr {$x_line - 0.105}] [expr {$y_core - 0.08}] [expr {$x_line + 0.105}] [expr {$y_core + 0.3}]
    wire m1 0.16 [expr {$side * 0.68}] $y_read $x_line $y_read
    via1 $x_line $y_read horizontal
}

# ground: the pull-down sources drop on metal2 to the rail
via1 0 $y_core horizontal
rect m1 -0.22 [expr {$y_core - 0.105}] 0.22 [expr {$y_core + 0.105}]
wire m2 0.2 0 $y_tie 0 $y_core
via1 0 $y_tie horizontal
wire m1 0.26 -$x_edge $y_tie $x_edge $y_tie
tie substrate -0.5 0.5 $y_tie

# supply rail and n-well, shared with the mirrored neighbour
wire m1 0.16 0 $y_up 0 $y_top
wire m1 0.26 -$x_edge $y_top $x_edge $y_top
tie well -1.45 1.45 $y_top
rect nwell -$x_edge [expr {$y_up - 0.46}] $x_edge [expr {$y_top + 0.4}]

# ports
label_on m2 BL $x_bl [expr {$y_top / 2}]
label_on m2 BLB [expr {-$x_bl}] [expr {$y_top / 2}]
label_on m3 WWL 0 $y_q_strap
label_on m3 RWL 0 $y_foot
label_on m1 VDD 0 $y_top
label_on m1 VSS 0 $y_tie
property rails "VSS $y_tie VDD $y_top"

finish -$x_edge $y_tie $x_edge $y_top
quit -noprompt
