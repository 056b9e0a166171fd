source [file join [file dirname [info script]] common.tcl]
start write_driver

# two cell pitches wide: the bitline pull-downs at the bottom, the data latch across the whole
# width over them, the cross-coupled pull-ups at the top
set x_left -1.71
set x_right 5.13
set x_bl -1.5
set y_tie 0.0
set y_big 1.0
set y_gate 2.25
set y_foot 1.75
set x_footer 3.15
set y_cross 6.7
set y_vddp [expr {$y_cross + 1.28}]
set y_vdd [expr {$y_vddp + 0.44}]
set y_top [expr {$y_vdd + 0.4}]

# the latch is drawn in its own coordinates and moved into place through rect and mos
set dx 0.0
set dy 0.0
rename rect rect_placed
proc rect {layer x1 y1 x2 y2} {
    rect_placed $layer [expr {$x1 + $::dx}] [expr {$y1 + $::dy}] [expr {$x2 + $::dx}] [expr {$y2 + $::dy}]
}
rename mos mos_placed
proc mos {model w l x y {orient 0} {extra {}}} {
    return [mos_placed $model $w $l [expr {$x + $::dx}] [expr {$y + $::dy}] $orient $extra]
}

# data devices, data_b on the BL side and data on the BLB side, sharing the foot contact
nmos 1.0 0.13 -0.255 $y_big
nmos 1.0 0.13 0.255 $y_big
foreach x {-0.255 0.255} {
    route poly 0.13 $x $y_big $x $y_gate
    polycontact $x $y_gate horizontal
    via1 $x $y_gate horizontal
    rect m1 [expr {$x - 0.145}] [expr {$y_gate - 0.105}] [expr {$x + 0.145}] [expr {$y_gate + 0.22}]
}
via2 -0.255 $y_gate horizontal
rect m2 -0.4 1.8 -0.11 [expr {$y_gate + 0.1}]
route m2 0.2 -0.18 [expr {$y_gate + 0.41}] 0.255 [expr {$y_gate + 0.41}] 0.255 $y_gate

# footer
nmos 1.0 0.13 $x_footer $y_big
route poly 0.13 $x_footer $y_big $x_footer $y_gate
polycontact $x_footer $y_gate horizontal
via1 $x_footer $y_gate horizontal
rect m1 [expr {$x_footer - 0.145}] [expr {$y_gate - 0.105}] [expr {$x_footer + 0.145}] [expr {$y_gate + 0.22}]
route m1 0.16 0 $y_big 0 $y_foot [expr {$x_footer - 0.255}] $y_foot [expr {$x_footer - 0.255}] $y_big
route m1 0.16 [expr {$x_footer + 0.255}] $y_big [expr {$x_footer + 0.255}] $y_tie

# cross-coupled pull-ups
pmos 0.3 0.13 -0.255 $y_cross
pmos 0.3 0.13 0.255 $y_cross
route poly 0.13 -0.255 $y_cross -0.255 [expr {$y_cross + 0.42}]
polycontact -0.255 [expr {$y_cross + 0.42}] horizontal
route m1 0.16 -0.255 [expr {$y_cross + 0.42}] 1.5 [expr {$y_cross + 0.42}]
route poly 0.13 0.255 $y_cross 0.255 [expr {$y_cross + 0.82}]
polycontact 0.255 [expr {$y_cross + 0.82}] horizontal
route m1 0.16 0.255 [expr {$y_cross + 0.82}] -1.5 [expr {$y_cross + 0.82}]

# bitlines: metal2 from the top down to the pull-ups, metal3 over the latch to the data devices
foreach side {-1 1} {
    set x_line [expr {$side * -$x_bl}]
    wire m2 0.2 $x_line $y_cross $x_line $y_top
    wire m3 0.2 $x_line $y_big $x_line $y_cross
    route m1 0.16 [expr {$side * 0.51}] $y_big $x_line $y_big
    via1 $x_line $y_big horizontal
    via2 $x_line $y_big horizontal
    rect m2 [expr {$x_line - 0.145}] [expr {$y_big - 0.26}] [expr {$x_line + 0.145}] [expr {$y_big + 0.26}]
    via2 $x_line $y_cross
    route m1 0.16 [expr {$side * 0.51}] $y_cross $x_line $y_cross
}
via1 -1.5 $y_cross
via1 -1.5 [expr {$y_cross + 0.82}]
rect m1 -1.605 [expr {$y_cross - 0.145}] -1.395 [expr {$y_cross + 0.965}]
via1 1.5 $y_cross
via1 1.5 [expr {$y_cross + 0.42}]
rect m1 1.395 [expr {$y_cross - 0.145}] 1.605 [expr {$y_cross + 0.565}]

# latch, in its own coordinates from here on
set dx -3.15
set dy 2.4
set y_open_b_low 0.4
set y_open_low 0.76
set y_n 1.15
set y_channel 1.58
set y_p 2.25
set y_data 2.78
set y_open_high 3.14
set y_open_b_high 3.5
set y_clock 3.86
set y_enable 4.22
set y_ground [expr {$y_tie - $dy}]
set y_supply [expr {$y_vddp - $dy}]
set logic {gate_to_diffcont 0.22}
set inverter {gate_to_diffcont 0.275}

# input and feedback gates, keeper and forward inverters, NOR of CLK and WE, open_b inverter
foreach {w_n w_p x} {0.3 0.3 2.685 0.15 0.15 3.255 0.15 0.3 3.825 0.3 0.6 4.395 0.3 0.6 5.475 0.3 0.6 6.045} {
    nmos $w_n 0.13 $x $y_n 0 $logic
    pmos $w_p 0.13 $x $y_p 0 $logic
}
nmos 0.3 0.13 7.18 $y_n 0 $inverter
pmos 0.6 0.13 7.18 $y_p 0 $inverter
foreach x {3.825 4.395 5.475 6.045} {
    route poly 0.13 $x $y_n $x $y_p
}

# DIN, data and keep straight across the channel
foreach x {2.4 2.97 3.54} {
    route m1 0.16 $x $y_n $x $y_p
}

# data: up to the track that runs to the forward gate, and down on metal2 to its pull-down
route m1 0.16 2.97 $y_p 2.97 $y_data
route m1 0.16 2.97 $y_data 4.395 $y_data
route poly 0.13 4.395 $y_p 4.395 $y_data
polycontact 4.395 $y_data horizontal
via1 2.97 $y_channel
wire m2 0.2 2.97 [expr {$y_gate + 0.41 - $dy}] 2.97 $y_channel

# data_b: keeper gate in the channel, and over metal3 to its pull-down
route m1 0.16 4.68 $y_n 4.68 $y_p
route poly 0.13 3.825 $y_channel 4.0 $y_channel
polycontact 4.0 $y_channel horizontal
route m1 0.16 4.0 $y_channel 4.68 $y_channel
via1 4.0 $y_channel horizontal
via2 4.0 $y_channel horizontal
rect m2 3.72 [expr {$y_channel - 0.1}] 4.47 [expr {$y_channel + 0.1}]
route m3 0.2 4.0 $y_channel 2.895 $y_channel 2.895 [expr {$y_gate - $dy}]

# open: NOR drains, the inverter gate, and both rows of pass gates
route m1 0.16 5.19 $y_n 5.19 $y_channel 7.18 $y_channel
route m1 0.16 6.33 $y_n 6.33 $y_p
route poly 0.13 7.18 $y_n 7.18 $y_p
polycontact 7.18 $y_channel
route m1 0.16 6.33 $y_n 6.33 $y_open_low 2.685 $y_open_low
route poly 0.13 2.685 $y_n 2.685 $y_open_low
polycontact 2.685 $y_open_low horizontal
route m1 0.16 6.33 $y_p 6.33 $y_open_high 3.255 $y_open_high
route poly 0.13 3.255 $y_p 3.255 $y_open_high
polycontact 3.255 $y_open_high horizontal

# open_b: inverter output to both rows of pass gates
route m1 0.16 7.52 $y_n 7.52 $y_p
route m1 0.16 7.52 $y_n 7.52 $y_open_b_low 3.255 $y_open_b_low
route poly 0.13 3.255 $y_n 3.255 $y_open_b_low
polycontact 3.255 $y_open_b_low horizontal
route m1 0.16 7.52 $y_p 7.52 $y_open_b_high 2.685 $y_open_b_high
route poly 0.13 2.685 $y_p 2.685 $y_open_b_high
polycontact 2.685 $y_open_b_high horizontal

# clock, and enable down on metal2 to the footer
route poly 0.13 5.475 $y_p 5.475 $y_clock
polycontact 5.475 $y_clock horizontal
rect m1 5.1 [expr {$y_clock - 0.08}] 5.9 [expr {$y_clock + 0.08}]
route poly 0.13 6.045 $y_p 6.045 $y_enable
polycontact 6.045 $y_enable horizontal
route m1 0.16 6.045 $y_enable 6.3 $y_enable
via1 6.3 $y_enable horizontal
wire m2 0.2 6.3 [expr {$y_gate - $dy}] 6.3 $y_enable

# ground and supply on metal2 from the rails
foreach {x x1 x2} {4.11 3.85 4.37 5.76 5.5 6.02 6.84 6.64 7.1} {
    via1 $x $y_n horizontal
    rect m1 $x1 [expr {$y_n - 0.105}] $x2 [expr {$y_n + 0.105}]
    wire m2 0.2 $x $y_ground $x $y_n
    via1 $x $y_ground horizontal
}
foreach x {4.11 5.19 6.84} {
    via1 $x $y_p horizontal
    wire m2 0.2 $x $y_p $x $y_supply
    via1 $x $y_supply horizontal
}

# back in the cell's own coordinates
set dx 0.0
set dy 0.0

# rails, ties and well
via1 0 $y_cross
rect m1 -0.2 [expr {$y_cross - 0.145}] 0.2 [expr {$y_cross + 0.11}]
wire m2 0.2 0 $y_cross 0 $y_vddp
via1 0 $y_vddp horizontal
wire m1 0.26 $x_left $y_tie $x_right $y_tie
wire m1 0.26 $x_left $y_vddp $x_right $y_vddp
wire m1 0.26 $x_left $y_vdd $x_right $y_vdd
tie substrate -0.5 0.5 $y_tie
tie well -0.5 0.5 $y_vdd
tie well 3.5 4.5 $y_vdd
rect nwell $x_left 4.01 $x_right $y_top

# ports
label_on m2 BL $x_bl [expr {$y_top - 0.3}]
label_on m2 BLB [expr {-$x_bl}] [expr {$y_top - 0.3}]
label_on m1 DIN -0.75 3.98
label_on m1 CLK 2.45 6.26
label_on m1 WE 3.0 6.62
label_on m1 VDDP 3.0 $y_vddp
label_on m1 VDD 3.0 $y_vdd
label_on m1 VSS 2.0 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd"

finish $x_left $y_tie $x_right $y_top
quit -noprompt
