source [file join [file dirname [info script]] common.tcl]
start sense_amp

# the StrongARM core sits on the bitlines, its output latch above it
set x_edge 4.9
set y_tie 0.0
set y_sae_strap 0.42
set y_left_gates 0.8
set y_right_gates 1.18
set y_in 1.91
set y_ri 2.92
set y_li 3.38
set y_cap 4.1
set y_cap_vss 4.86
set y_ro 5.28
set y_cn 5.75
set y_lo 6.22
set y_up 6.98
set y_sae_bar 7.66
set y_vddp 8.12
set y_vdd 8.56
set short {gate_to_diffcont 0.215}
set reset {gate_to_diffcont 0.22}
set logic {gate_to_diffcont 0.22}
set y_latch_low 8.98
set y_lp 10.2
set y_track3 11.42
set y_track2 11.8
set y_track1 12.16
set y_ln 12.88
set y_latch_high 13.6
set y_top 14.02

# input row: tail finger, dummy, pair in AABBBBAA, dummy, tail finger
# gate list: x, length, kind
set in_gates {-3.655 0.13 tail -3.06 0.3 dummy -2.38 0.3 left -1.70 0.3 left -1.02 0.3 right -0.34 0.3 right
    0.34 0.3 right 1.02 0.3 right 1.70 0.3 left 2.38 0.3 left 3.06 0.3 dummy 3.655 0.13 tail}
foreach {x l kind} $in_gates {
    nmos 1.0 $l $x $y_in
}

# tail node on metal2 over the row
set tail_contacts {-3.4 -2.72 -1.36 0 1.36 2.72 3.4}
foreach x $tail_contacts {
    via1 $x $y_in horizontal
}
wire m2 0.2 -3.4 $y_in 3.4 $y_in

# gate straps under the row: SAE, BL side, BLB side; dummies tied to the tail
foreach {x l kind} $in_gates {
    switch $kind {
        tail { set y $y_sae_strap }
        left { set y $y_left_gates }
        dummy { set y $y_left_gates }
        right { set y $y_right_gates }
    }
    route poly [expr {min($l, 0.3)}] $x $y_in $x $y
    polycontact $x $y horizontal
}
route m1 0.16 -3.655 $y_sae_strap 3.655 $y_sae_strap
route m1 0.16 -2.38 $y_left_gates 2.38 $y_left_gates
route m1 0.16 -1.02 $y_right_gates 1.5 $y_right_gates
foreach side {-1 1} {
    route m1 0.16 [expr {$side * 3.06}] $y_left_gates [expr {$side * 3.4}] $y_left_gates [expr {$side * 3.4}] [expr {$y_in - 0.35}]
}

# bitlines enter from below and end on the gate straps
wire m2 0.2 -1.5 $y_tie -1.5 $y_left_gates
via1 -1.5 $y_left_gates horizontal
wire m2 0.2 1.5 $y_tie 1.5 $y_right_gates
via1 1.5 $y_right_gates horizontal

# ground of the tail fingers on metal2 down to the rail
foreach x {-3.91 3.91} {
    via1 $x $y_in
    wire m2 0.2 $x $y_tie $x $y_in
    via1 $x $y_tie horizontal
}

# inner nodes: right_inner on metal2, left_inner on metal1, both under the load row
foreach x {-0.68 0.68} {
    route m1 0.16 $x $y_in $x $y_ri
    via1 $x $y_ri horizontal
}
foreach x {-2.04 2.04} {
    route m1 0.16 $x $y_in $x $y_li
}

# load row: mos capacitors, the right_inner ones clear of the metal2 drops from the row above
set cap_gates {-2.36 left -1.18 right 0 right 1.18 right 2.36 left 3.54 left}
foreach {x kind} $cap_gates {
    nmos 1.0 0.8 $x $y_cap
    if {$kind eq "left"} {
        route poly 0.3 $x $y_cap $x $y_li
        polycontact $x $y_li horizontal
    } else {
        route poly 0.3 $x $y_cap $x $y_ri
        polycontact $x $y_ri horizontal
        via1 $x $y_ri horizontal
    }
}
route m1 0.16 -3.03 $y_li 3.6 $y_li
route m2 0.2 -1.26 $y_ri 1.26 $y_ri
route m1 0.21 -1.325 $y_ri 1.325 $y_ri
foreach x {-2.95 -1.77 -0.59 0.59 1.77 2.95 4.13} {
    route m1 0.16 $x $y_cap $x $y_cap_vss
}
route m1 0.26 -2.95 $y_cap_vss 4.13 $y_cap_vss
route m1 0.26 4.1 $y_in 4.1 $y_cap_vss

# cross-coupled nmos in LL RRRR LL, dummy poly at the ends
foreach x {-2.715 -2.085 2.085 2.715} {
    nmos 0.5 0.25 $x $y_cn
    route poly 0.25 $x $y_cn $x $y_ro
    polycontact $x $y_ro horizontal
}
foreach x {-0.945 -0.315 0.315 0.945} {
    nmos 0.5 0.25 $x $y_cn
    route poly 0.25 $x $y_cn $x $y_lo
    polycontact $x $y_lo horizontal
}
foreach x {-3.4 3.4} {
    rect poly [expr {$x - 0.125}] [expr {$y_cn - 0.43}] [expr {$x + 0.125}] [expr {$y_cn + 0.43}]
}
route m1 0.16 -2.715 $y_ro 2.715 $y_ro
foreach x {-0.63 0.63} {
    route m1 0.16 $x $y_cn $x $y_ro
}
route m1 0.16 -2.4 $y_lo 2.4 $y_lo
# inner nodes of this row down on metal2
foreach x {-3.03 -1.77 1.77 3.03} {
    via1 $x $y_cn
    wire m2 0.2 $x $y_li $x $y_cn
    via1 $x $y_li horizontal
}
foreach side {-1 1} {
    rect m1 [expr {$side * 1.625}] [expr {$y_li - 0.105}] [expr {$side * 2.12}] [expr {$y_li + 0.105}]
}
foreach x {-1.26 0 1.26} {
    via1 $x $y_cn
    wire m2 0.2 $x $y_ri $x $y_cn
}

# pmos row: resets and the cross-coupled pmos, the pmos on the gate lines of the outer and inner nmos
pmos 0.3 0.13 -3.315 $y_up 0 $reset
pmos 0.5 0.2 -2.715 $y_up 0 [list {*}$short diffcov 44.44]
pmos 0.5 0.13 -2.145 $y_up 0 {diffcov 44.44}
pmos 0.5 0.2 -0.315 $y_up 0 $short
pmos 0.5 0.2 0.315 $y_up 0 $short
pmos 0.5 0.13 0.885 $y_up
pmos 0.5 0.2 2.715 $y_up 0 [list {*}$short diffcov 44.44]
pmos 0.3 0.13 3.315 $y_up 0 $reset
foreach x {-2.715 -0.315 0.315 2.715} {
    route poly 0.2 $x $y_cn $x $y_up
}
foreach x {-2.4 2.4} {
    route m1 0.16 $x $y_cn $x $y_up
}
foreach x {-0.63 0.63} {
    via1 $x $y_up
    wire m2 0.2 $x $y_ro $x $y_up
    via1 $x $y_ro horizontal
}
via1 -3.6 $y_up
rect m1 -3.705 [expr {$y_up - 0.3}] -3.495 [expr {$y_up + 0.145}]
route m2 0.2 -3.6 $y_up -3.6 $y_ri -1.26 $y_ri
via1 3.6 $y_up
rect m1 3.495 [expr {$y_up - 0.3}] 3.705 [expr {$y_up + 0.145}]
route m2 0.2 3.6 $y_li 3.6 $y_up
via1 3.6 $y_li horizontal

# reset gates joined on poly over the row, SAE down to the input row on metal3
foreach x {-3.315 -2.145 0.885 3.315} {
    route poly 0.13 $x $y_up $x $y_sae_bar
}
route poly 0.13 -3.315 $y_sae_bar 3.315 $y_sae_bar
polycontact -0.945 $y_sae_bar horizontal
via1 -0.945 $y_sae_bar horizontal
via2 -0.945 $y_sae_bar horizontal
rect m1 -1.5 [expr {$y_sae_bar - 0.105}] -0.4 [expr {$y_sae_bar + 0.105}]
rect m2 -1.305 [expr {$y_sae_bar - 0.1}] -0.585 [expr {$y_sae_bar + 0.1}]
route m3 0.2 -0.945 $y_sae_bar 0 $y_sae_bar 0 $y_sae_strap
via1 0 $y_sae_strap horizontal
via2 0 $y_sae_strap horizontal
rect m2 -0.1 [expr {$y_sae_strap - 0.1}] 0.1 [expr {$y_sae_strap + 0.62}]

# lo and ro also climb to the output latch
via1 -2.4 $y_up
route m2 0.2 -2.4 $y_up -2.4 $y_latch_low -3.345 $y_latch_low
route m2 0.2 0.63 $y_up 0.63 $y_latch_low 1.605 $y_latch_low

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
foreach x {-3.03 -1.89 0 1.14 3.03} {
    route m1 0.16 $x $y_up $x $y_vddp
}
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
rect nwell -$x_edge [expr {$y_cn + 0.56}] $x_edge 11.55

# ports
label_on m2 BL -1.5 0.3
label_on m2 BLB 1.5 0.3
label_on m1 SAE -2.0 $y_sae_strap
label_on m2 ISO -1.5 $y_track3
label_on m1 DOUT 3.54 $y_track2
label_on m1 VDDP 4.0 $y_vddp
label_on m1 VDD 4.0 $y_vdd
label_on m1 VSS 4.0 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd VSS $y_top"

finish -$x_edge $y_tie $x_edge $y_top
quit -noprompt
