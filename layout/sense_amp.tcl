source [file join [file dirname [info script]] common.tcl]
start sense_amp

# the StrongARM core sits on the bitlines, its output latch above it
# the core is drawn as two mirror halves, so each left net meets the same wiring as its right partner
# and only the crossings between the halves differ
set x_edge 4.9
set y_tie 0.0
set y_sae 0.52
set y_gates_low 0.9
set y_row_low 1.65
set y_row_high 3.2
set y_gates_high 3.95
set y_cross_bl 4.4
set y_cross_blb 4.85
set y_sources 5.1
set y_cn 5.6
set y_bar 6.1
set y_out 6.55
set y_up 7.0
set y_sae_bar 7.6
set y_vddp 8.12
set y_vdd 8.56
set y_well 6.3
set x_cap 4.05
set x_cap_gate 3.25
set x_cap_vss 4.64
set x_sae_riser 4.5
set x_sae_gate 4.2
set x_exit 2.475
set short {gate_to_diffcont 0.215}
set logic {gate_to_diffcont 0.22}
set y_latch_low 8.98
set y_lp 10.2
set y_track3 11.42
set y_track2 11.8
set y_track1 12.16
set y_ln 12.88
set y_latch_high 13.6
set y_top 14.02

# input pair as a cross quad, BL left and BLB right in the lower row and the reverse in the upper row
# dummies at the row ends, tail fingers only at the ends of the lower row
foreach side {-1 1} {
    foreach x {0.34 1.02 1.70} {
        nmos 1.0 0.3 [expr {$side * $x}] $y_row_low
        nmos 1.0 0.3 [expr {$side * $x}] $y_row_high
    }
    nmos 1.0 0.13 [expr {$side * 2.295}] $y_row_low
}

# gates of the lower row down, of the upper row up
foreach side {-1 1} {
    foreach x {0.34 1.02 1.70} {
        set x [expr {$side * $x}]
        route poly 0.3 $x $y_row_low $x $y_gates_low
        polycontact $x $y_gates_low horizontal
        route poly 0.3 $x $y_row_high $x $y_gates_high
        polycontact $x $y_gates_high horizontal
    }
    route m1 0.16 [expr {$side * 1.02}] $y_gates_low [expr {$side * 0.34}] $y_gates_low
    route m1 0.16 [expr {$side * 1.02}] $y_gates_high [expr {$side * 0.34}] $y_gates_high
    set x [expr {$side * 2.295}]
    route poly 0.13 $x $y_row_low $x $y_sae
    polycontact $x $y_sae horizontal
}

# dummies tied to the tail at their outer diffusion
foreach side {-1 1} {
    set x [expr {$side * 1.70}]
    set x_outer [expr {$side * 2.04}]
    route m1 0.16 $x $y_gates_low $x_outer $y_gates_low $x_outer [expr {$y_row_low - 0.3}]
    route m1 0.16 $x $y_gates_high $x_outer $y_gates_high $x_outer [expr {$y_row_high + 0.3}]
}

# tail joined on metal1 between the rows, strapped on metal2
foreach x {-2.04 -1.36 0 1.36 2.04} {
    wire m1 0.26 $x $y_row_low $x $y_row_high
    via1 $x [expr {$y_row_low - 0.25}] horizontal
}
wire m2 0.2 -2.04 [expr {$y_row_low - 0.25}] 2.04 [expr {$y_row_low - 0.25}]

# tail-finger ground on metal2 to the rail
# the rail via sits at 2.85, because at 2.55 it merges with the column's ground stack at -2.4 into an illegal via1
foreach side {-1 1} {
    set x [expr {$side * 2.55}]
    set x_via [expr {$side * 2.85}]
    via1 $x [expr {$y_row_low - 0.25}]
    route m2 0.2 $x [expr {$y_row_low - 0.25}] $x $y_tie $x_via $y_tie
    via1 $x_via $y_tie horizontal
}

# SAE strap, out to both edges on metal3 and up to the reset gates
route m1 0.16 -2.295 $y_sae 2.295 $y_sae
foreach side {-1 1} {
    set x [expr {$side * 2.0}]
    set x_riser [expr {$side * $x_sae_riser}]
    via1 $x $y_sae horizontal
    via2 $x $y_sae horizontal
    rect m2 [expr {$x - 0.1}] [expr {$y_sae - 0.1}] [expr {$x + 0.1}] [expr {$y_sae + 0.56}]
    route m3 0.2 $x $y_sae $x_riser $y_sae $x_riser $y_sae_bar [expr {$side * $x_sae_gate}] $y_sae_bar
}

# inner nodes on metal2 over the rows, crossing in the upper row
foreach side {-1 1} {
    set x_drain [expr {$side * 0.68}]
    set x_strap [expr {$side * $x_cap_gate}]
    set y [expr {$y_row_low + 0.25}]
    via1 $x_drain $y horizontal
    via1 $x_strap $y
    wire m2 0.2 $x_drain $y $x_strap $y
}
foreach {x_drain x_strap y} [list -0.68 $x_cap_gate [expr {$y_row_high - 0.25}] 0.68 -$x_cap_gate [expr {$y_row_high + 0.25}]] {
    via1 $x_drain $y horizontal
    via1 $x_strap $y
    wire m2 0.2 $x_drain $y $x_strap $y
}

# inner load, three mos capacitors a side with their gates along x
foreach side {-1 1} {
    set x [expr {$side * $x_cap}]
    set x_gate [expr {$side * $x_cap_gate}]
    set x_vss [expr {$side * $x_cap_vss}]
    foreach y {1.65 2.83 4.01} {
        nmos 1.0 0.8 $x $y 90
        polycontact $x_gate $y
    }
    foreach y {1.06 2.24 3.42 4.60} {
        rect m1 [expr {$side * 4.4}] [expr {$y - 0.13}] [expr {$x_vss + $side * 0.08}] [expr {$y + 0.13}]
    }
    route m1 0.16 $x_vss $y_tie $x_vss 4.6
    route m1 0.16 $x_gate 1.65 $x_gate $y_up [expr {$side * 2.70}] $y_up
}

# bitlines to the lower gates on their own side, then across on metal3 to the upper gates on the other side
# every riser and drop runs on to the outer track, so BL and BLB carry the same length of wire
foreach {side y_track} [list -1 $y_cross_bl 1 $y_cross_blb] {
    set x_line [expr {$side * 1.5}]
    set x_low [expr {$side * 0.68}]
    set x_high [expr {-$side * 0.68}]
    route m2 0.2 $x_line $y_tie $x_line $y_gates_low $x_low $y_gates_low
    via1 $x_low $y_gates_low horizontal
    via2 $x_line $y_gates_low horizontal
    route m3 0.2 $x_line $y_gates_low $x_line $y_cross_blb
    route m3 0.2 $x_line $y_track $x_high $y_track
    via2 $x_high $y_track horizontal
    route m2 0.2 $x_high $y_gates_high $x_high $y_cross_blb
    via1 $x_high $y_gates_high horizontal
}

# cross-coupled nmos
# the sources are strapped below the row, which keeps the inner nodes away from the output crossing above it
foreach side {-1 1} {
    foreach x {0.655 1.285 1.915 2.545} {
        nmos 0.5 0.25 [expr {$side * $x}] $y_cn
    }
    foreach x {0.34 1.6 2.86} {
        route m1 0.16 [expr {$side * $x}] $y_cn [expr {$side * $x}] $y_sources
    }
    route m1 0.16 [expr {$side * $x_cap_gate}] $y_sources [expr {$side * 0.34}] $y_sources
    foreach x {0.97 2.23} {
        route m1 0.16 [expr {$side * $x}] $y_cn [expr {$side * $x}] $y_out
    }
    rect poly [expr {$side * 0.3}] [expr {$y_bar - 0.15}] [expr {$side * 2.67}] [expr {$y_bar + 0.15}]
}

# pmos row: cross-coupled pmos on the gate lines of the inner nmos, then the output and inner resets
# every pmos here shares a contact with the 0.3u reset, so all take its contact
# the inner reset takes a 0.23 gate-to-contact distance, which keeps its gate 0.07 from the output reset's diffusion
# the SAE contacts sit near the edge, because at 3.0 the left one lay under the left_out latch gate and added
# 14 aF to left_out alone, about 1.5 mV of offset
foreach side {-1 1} {
    foreach x {0.655 1.285} {
        set x [expr {$side * $x}]
        pmos 0.5 0.2 $x $y_up 0 [list {*}$short diffcov 44.44]
        route poly 0.2 $x $y_cn $x $y_up
    }
    pmos 0.5 0.13 [expr {$side * 1.855}] $y_up 0 {diffcov 44.44}
    pmos 0.3 0.13 [expr {$side * 2.405}] $y_up 0 {gate_to_diffcont 0.23}
    foreach x {1.855 2.405} {
        route poly 0.13 [expr {$side * $x}] $y_up [expr {$side * $x}] $y_sae_bar
    }
    route poly 0.13 [expr {$side * 1.855}] $y_sae_bar [expr {$side * $x_sae_gate}] $y_sae_bar
    set x [expr {$side * $x_sae_gate}]
    polycontact $x $y_sae_bar horizontal
    via1 $x $y_sae_bar horizontal
    via2 $x $y_sae_bar horizontal
    rect m1 [expr {$x - 0.3}] [expr {$y_sae_bar - 0.105}] [expr {$x + 0.3}] [expr {$y_sae_bar + 0.105}]
    rect m2 [expr {$x - 0.1}] $y_up [expr {$x + 0.1}] [expr {$y_sae_bar + 0.1}]
    foreach x {0.97 2.11} {
        route m1 0.16 [expr {$side * $x}] $y_up [expr {$side * $x}] $y_vddp
    }
    foreach x {0.34 1.6} {
        route m1 0.16 [expr {$side * $x}] $y_up [expr {$side * $x}] $y_out
    }
    route m1 0.21 [expr {$side * $x_exit}] $y_out [expr {$side * 0.34}] $y_out
}

# each output to the gate bar of the other half, left_out on the upper track and right_out on the lower one
# every via stack gets the metal2 drop that its mirror image has
via1 -0.97 $y_out horizontal
via2 -0.97 $y_out horizontal
route m3 0.2 -0.97 $y_out 0.45 $y_out
via2 0.45 $y_out horizontal
via1 0.97 $y_out horizontal
via2 0.97 $y_bar horizontal
route m3 0.2 0.97 $y_bar -0.45 $y_bar
via2 -0.45 $y_bar horizontal
foreach x {-0.97 -0.45 0.45 0.97} {
    route m2 0.2 $x $y_bar $x $y_out
}
foreach x {-0.45 0.45} {
    polycontact $x $y_bar horizontal
    via1 $x $y_bar horizontal
    rect m1 [expr {$x - 0.25}] [expr {$y_bar - 0.105}] [expr {$x + 0.25}] [expr {$y_bar + 0.105}]
}

# both outputs climb at mirrored places and run the same length to their latch gates
foreach {x_from x_gate} [list -$x_exit -3.345 $x_exit 1.605] {
    via1 $x_from $y_out horizontal
    route m2 0.2 $x_from $y_out $x_from $y_latch_low $x_gate $y_latch_low
}

# output latch: NOR of ISO and left_out (set), NOR of set and q (q_bar), NOR of q_bar, reset and ISO (q),
# NOR of right_out and ISO (reset), and the output inverter
# each entry: gate x, n width and contact coverage, p width and contact coverage
# a wide device that shares a contact with a narrow one gets the narrow one's contact,
# because Magic cuts each device's contact on its own grid and two grids must not overlap
set latch {-3.915 0.4 100 2.0 46.24 -3.345 0.4 100 1.0 100 -2.265 1.0 18.6 2.0 100 -1.695 0.3 100 2.0 100
    -0.615 0.3 100 1.0 100 -0.045 0.8 24.24 1.0 100 0.525 0.3 100 1.0 100 1.605 0.4 100 1.0 100
    2.175 0.4 100 2.0 46.24 3.255 1.0 100 2.0 100}
foreach {x w_n cover_n w_p cover_p} $latch {
    nmos $w_n 0.13 $x $y_ln 0 [list {*}$logic diffcov $cover_n]
    pmos $w_p 0.13 $x $y_lp 0 [list {*}$logic diffcov $cover_p]
    route poly 0.13 $x $y_lp $x $y_ln
}

# through the channel: set, q_bar, q, reset, DOUT
foreach x {-3.06 -1.41 -0.9 1.32 3.54} {
    route m1 0.16 $x $y_lp $x $y_ln
}

# channel tracks, nearest the n row first
route m1 0.16 -2.55 $y_ln -2.55 $y_track1 -1.41 $y_track1
route m1 0.16 0.24 $y_ln 0.24 $y_track1 -0.9 $y_track1
route m1 0.16 -4.2 $y_ln -4.2 $y_track2 -2.265 $y_track2
polycontact -2.265 $y_track2 horizontal
route m1 0.16 2.46 $y_ln 2.46 $y_track2 -0.045 $y_track2
polycontact -0.045 $y_track2 horizontal
foreach x {-3.915 0.525 2.175} {
    polycontact $x $y_track3 horizontal
    via1 $x $y_track3 horizontal
}
foreach {x1 x2} {-4.4 -3.45 0.1 1.0 1.7 2.6} {
    rect m1 $x1 [expr {$y_track3 - 0.105}] $x2 [expr {$y_track3 + 0.105}]
}
route m2 0.2 -3.915 $y_track3 2.175 $y_track3

# q under the p row to the q_bar gate's partner, lo and ro gates from metal2
route m1 0.16 -0.9 $y_lp -0.9 $y_latch_low -1.695 $y_latch_low
route poly 0.13 -1.695 $y_lp -1.695 $y_latch_low
polycontact -1.695 $y_latch_low horizontal
foreach x {-3.345 1.605} {
    route poly 0.13 $x $y_lp $x $y_latch_low
    polycontact $x $y_latch_low horizontal
    via1 $x $y_latch_low horizontal
    rect m1 [expr {$x - 0.4}] [expr {$y_latch_low - 0.105}] [expr {$x + 0.4}] [expr {$y_latch_low + 0.105}]
}

# q_bar over the n row, to its NOR3 gate and on metal2 to the inverter
route m1 0.16 -1.41 $y_ln -1.41 $y_latch_high -0.8 $y_latch_high
route poly 0.13 -0.615 $y_ln -0.615 $y_latch_high -0.8 $y_latch_high
polycontact -0.8 $y_latch_high horizontal
via1 -0.95 $y_latch_high horizontal
rect poly 3.0 [expr {$y_track1 - 0.15}] 3.32 [expr {$y_track1 + 0.15}]
polycontact 3.0 $y_track1 horizontal
via1 3.0 $y_track1 horizontal
rect m1 2.75 [expr {$y_track1 - 0.105}] 3.28 [expr {$y_track1 + 0.105}]
route m2 0.2 -0.95 $y_latch_high 3.0 $y_latch_high 3.0 $y_track1

# latch supplies
foreach x {-3.63 -1.98 -0.33 0.81 1.89 2.97} {
    route m1 0.16 $x $y_ln $x $y_top
}
foreach x {-4.2 -2.55 0.81 2.46 2.97} {
    route m1 0.16 $x $y_vdd $x $y_lp
}

# rails; the two ground rails are joined at the right edge
wire m1 0.26 -$x_edge $y_tie $x_edge $y_tie
tie substrate -0.5 0.5 $y_tie
wire m1 0.26 -$x_edge $y_vddp $x_edge $y_vddp
wire m1 0.26 -$x_edge $y_vdd $x_edge $y_vdd
tie well -0.5 0.5 $y_vdd
wire m1 0.26 -$x_edge $y_top $x_edge $y_top
tie substrate -0.5 0.5 $y_top
via1 4.7 $y_tie
via1 4.7 $y_top
wire m2 0.2 4.7 $y_tie 4.7 $y_top
rect nwell -$x_edge $y_well $x_edge 11.55

# ports
label_on m2 BL -1.5 0.3
label_on m2 BLB 1.5 0.3
label_on m1 SAE -2.0 $y_sae
label_on m2 ISO -1.5 $y_track3
label_on m1 DOUT 3.54 $y_track2
label_on m1 VDDP 4.0 $y_vddp
label_on m1 VDD 4.0 $y_vdd
label_on m1 VSS 4.0 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd VSS $y_top"

finish -$x_edge $y_tie $x_edge $y_top
quit -noprompt
