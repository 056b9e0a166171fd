source [file join [file dirname [info script]] common.tcl]
start write_driver

# the bitline drivers sit between the bitlines, the data latch to their right
set x_left -1.71
set x_right 7.9
set x_bl -1.5
set y_tie 0.0
set y_big 1.5
set y_data_b 2.72
set y_data 2.78
set y_enable 4.22
set y_cross 4.8
set y_vddp 6.08
set y_vdd 6.52
set y_top [expr {$y_vdd + 0.4}]

# latch rows and their tracks: open_b and open under the n row, data, open, open_b and CLK over the p row
set y_open_b_low 0.4
set y_open_low 0.76
set y_n 1.15
set y_channel 1.58
set y_p 2.25
set y_open_high 3.14
set y_open_b_high 3.5
set y_clock 3.86
set logic {gate_to_diffcont 0.22}
set inverter {gate_to_diffcont 0.275}

# pull-down stacks, enable outside and data inside
foreach x {-0.765 -0.255 0.255 0.765} {
    nmos 2.0 0.13 $x $y_big
}

# cross-coupled pull-ups
pmos 0.3 0.13 -0.255 $y_cross
pmos 0.3 0.13 0.255 $y_cross

# latch: input and feedback gates, keeper and forward inverters, NOR of CLK and WE, open_b inverter
foreach {w_n w_p x} {0.3 0.3 2.685 0.15 0.15 3.255 0.15 0.3 3.825 0.3 0.6 4.395 0.3 0.6 5.475 0.3 0.6 6.045} {
    nmos $w_n 0.13 $x $y_n 0 $logic
    pmos $w_p 0.13 $x $y_p 0 $logic
}
nmos 0.3 0.13 7.18 $y_n 0 $inverter
pmos 0.6 0.13 7.18 $y_p 0 $inverter
foreach x {3.825 4.395 5.475 6.045} {
    route poly 0.13 $x $y_n $x $y_p
}

# pull-down gates: data_b and data beside each other, enable joined over them
route poly 0.13 -0.255 $y_big -0.255 $y_data_b
polycontact -0.255 $y_data_b horizontal
route poly 0.13 0.255 $y_big 0.255 $y_data
polycontact 0.255 $y_data horizontal
foreach x {-0.765 0.765} {
    route poly 0.13 $x $y_big $x $y_enable
}
route poly 0.13 -0.765 $y_enable 1.2 $y_enable
polycontact 1.2 $y_enable horizontal

# cross-coupled gates, each to the far bitline
route poly 0.13 -0.255 $y_cross -0.255 [expr {$y_cross + 0.42}]
polycontact -0.255 [expr {$y_cross + 0.42}] horizontal
route m1 0.16 -0.255 [expr {$y_cross + 0.42}] 1.5 [expr {$y_cross + 0.42}]
route poly 0.13 0.255 $y_cross 0.255 [expr {$y_cross + 0.82}]
polycontact 0.255 [expr {$y_cross + 0.82}] horizontal
route m1 0.16 0.255 [expr {$y_cross + 0.82}] -1.5 [expr {$y_cross + 0.82}]

# bitlines
foreach side {-1 1} {
    set x_line [expr {$side * -$x_bl}]
    wire m2 0.2 $x_line $y_tie $x_line $y_top
    route m1 0.16 [expr {$side * 1.02}] $y_big $x_line $y_big
    via1 $x_line $y_big horizontal
    route m1 0.16 [expr {$side * 0.51}] $y_cross $x_line $y_cross
}
via1 -1.5 $y_cross
via1 -1.5 [expr {$y_cross + 0.82}]
rect m1 -1.605 [expr {$y_cross - 0.145}] -1.395 [expr {$y_cross + 0.965}]
via1 1.5 $y_cross
via1 1.5 [expr {$y_cross + 0.42}]
rect m1 1.395 [expr {$y_cross - 0.145}] 1.605 [expr {$y_cross + 0.565}]

# DIN, data and keep straight across the channel
foreach x {2.4 2.97 3.54} {
    route m1 0.16 $x $y_n $x $y_p
}

# data: up to the track that runs to the forward gate and the right pull-down
route m1 0.16 2.97 $y_p 2.97 $y_data
route m1 0.16 0.255 $y_data 4.395 $y_data
route poly 0.13 4.395 $y_p 4.395 $y_data
polycontact 4.395 $y_data horizontal

# data_b: keeper gate in the channel, and over metal3 to the left pull-down
route m1 0.16 4.68 $y_n 4.68 $y_p
route poly 0.13 3.825 $y_channel 4.0 $y_channel
polycontact 4.0 $y_channel horizontal
route m1 0.16 4.0 $y_channel 4.68 $y_channel
via1 4.0 $y_channel horizontal
via2 4.0 $y_channel horizontal
rect m2 3.3 [expr {$y_channel - 0.1}] 4.145 [expr {$y_channel + 0.1}]
via1 -0.255 $y_data_b horizontal
via2 -0.255 $y_data_b horizontal
rect m1 -0.6 [expr {$y_data_b - 0.105}] -0.11 [expr {$y_data_b + 0.105}]
rect m2 -1.0 [expr {$y_data_b - 0.1}] -0.11 [expr {$y_data_b + 0.1}]
route m3 0.2 -0.255 $y_data_b 4.0 $y_data_b 4.0 $y_channel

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

# clock and enable
route poly 0.13 5.475 $y_p 5.475 $y_clock
polycontact 5.475 $y_clock horizontal
rect m1 5.1 [expr {$y_clock - 0.08}] 5.9 [expr {$y_clock + 0.08}]
route poly 0.13 6.045 $y_p 6.045 $y_enable
polycontact 6.045 $y_enable horizontal
route m1 0.16 1.2 $y_enable 6.045 $y_enable

# ground: the drivers on metal1, the latch on metal2 under its tracks
route m1 0.26 0 $y_tie 0 $y_big
foreach {x x1 x2} {4.11 3.85 4.37 5.76 5.5 6.02 6.84 6.64 7.1} {
    via1 $x $y_n horizontal
    rect m1 $x1 [expr {$y_n - 0.105}] $x2 [expr {$y_n + 0.105}]
    wire m2 0.2 $x $y_tie $x $y_n
    via1 $x $y_tie horizontal
}
wire m1 0.26 $x_left $y_tie $x_right $y_tie
tie substrate -0.5 0.5 $y_tie

# supply: VDDP on metal2 up to its rail
foreach x {4.11 5.19 6.84} {
    via1 $x $y_p horizontal
    wire m2 0.2 $x $y_p $x $y_vddp
    via1 $x $y_vddp horizontal
}
via1 0 $y_cross
rect m1 -0.2 [expr {$y_cross - 0.145}] 0.2 [expr {$y_cross + 0.11}]
wire m2 0.2 0 $y_cross 0 $y_vddp
via1 0 $y_vddp horizontal
wire m1 0.26 $x_left $y_vddp $x_right $y_vddp
wire m1 0.26 $x_left $y_vdd $x_right $y_vdd
tie well -0.5 0.5 $y_vdd
tie well 4.0 5.0 $y_vdd
rect nwell $x_left 2.81 $x_right $y_top
rect nwell 1.6 1.61 $x_right 2.81

# ports
label_on m2 BL $x_bl 0.3
label_on m2 BLB [expr {-$x_bl}] 0.3
label_on m1 DIN 2.4 $y_channel
label_on m1 CLK 5.6 $y_clock
label_on m1 WE 3.0 $y_enable
label_on m1 VDDP 3.0 $y_vddp
label_on m1 VDD 3.0 $y_vdd
label_on m1 VSS 3.0 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd"

finish $x_left $y_tie $x_right $y_top
quit -noprompt
