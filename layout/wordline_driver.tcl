source [file join [file dirname [info script]] common.tcl]
start wordline_driver

# two halves side by side, read line then write line, each a NAND3, an inverter and a clamp
set x_left -0.45
set x_right 10.6
set y_tie 0.0
set y_n 1.3
set y_track 2.12
set y_gates 2.49
set y_p 3.71
set y_vddp 4.95
set y_vdd 5.39
set y_sela 3.0
set y_selb 3.5
set y_clamp 4.0
set wide {gate_to_diffcont 0.345}

# x from the half's origin: the NAND output at 0, its gates at 0.41 1.23 2.05, the inverter at 3.38, the clamp at 4.555
foreach {half offset line enable} {read 0 RWL RWL_EN write 5.35 WWL WWL_EN} {
    set x [expr {$offset}]
    foreach gate {0.41 1.23 2.05} {
        nmos 1.2 0.13 [expr {$x + $gate}] $y_n 0 $wide
        pmos 0.6 0.13 [expr {$x + $gate}] $y_p 0 $wide
        route poly 0.13 [expr {$x + $gate}] $y_n [expr {$x + $gate}] $y_p
    }
    nmos 1.0 0.13 [expr {$x + 3.38}] $y_n 0 $wide
    pmos 2.0 0.13 [expr {$x + 3.38}] $y_p 0 $wide
    route poly 0.13 [expr {$x + 3.38}] $y_n [expr {$x + 3.38}] $y_p
    nmos 0.3 0.13 [expr {$x + 4.555}] $y_n

    # NAND output to the inverter gate
    route m1 0.16 $x $y_p $x $y_n
    route m1 0.16 [expr {$x + 1.64}] $y_p [expr {$x + 1.64}] $y_track
    route m1 0.16 $x $y_track [expr {$x + 3.38}] $y_track
    polycontact [expr {$x + 3.38}] $y_track

    # line output and its clamp
    route m1 0.16 [expr {$x + 3.79}] $y_p [expr {$x + 3.79}] $y_n [expr {$x + 4.3}] $y_n
    label_on m1 $line [expr {$x + 3.79}] $y_track

    # inputs: poly contacts in the channel, metal2 up to the shared metal3 tracks
    foreach {gate y_to net left right} [list 0.41 {} $enable 0.15 0.29 1.23 $y_selb SELB 0.34 0.15 \
            2.05 $y_sela SELA 0.15 0.4 4.555 $y_clamp CLAMP 0.25 0.3] {
        set xg [expr {$x + $gate}]
        rect m1 [expr {$xg - $left}] [expr {$y_gates - 0.105}] [expr {$xg + $right}] [expr {$y_gates + 0.105}]
        if {$gate == 4.555} {
            route poly 0.13 $xg $y_n $xg $y_gates
        }
        polycontact $xg $y_gates horizontal
        via1 $xg $y_gates horizontal
        if {$y_to eq ""} {
            rect m2 [expr {$xg - 0.1}] [expr {$y_gates - 0.1}] [expr {$xg + 0.1}] [expr {$y_gates + 0.62}]
            label_on m2 $net $xg [expr {$y_gates + 0.4}]
        } else {
            route m2 0.2 $xg $y_gates $xg $y_to
            via2 $xg $y_to horizontal
        }
    }

    # supplies
    foreach c {0.82 2.46 2.97} {
        route m1 0.16 [expr {$x + $c}] $y_p [expr {$x + $c}] $y_vddp
    }
    foreach c {2.46 2.97 4.81} {
        route m1 0.16 [expr {$x + $c}] $y_tie [expr {$x + $c}] $y_n
    }
    tie substrate [expr {$x + 2.2}] [expr {$x + 3.2}] $y_tie
    tie well [expr {$x + 0.3}] [expr {$x + 4.3}] $y_vdd
}
foreach {net y} [list SELA $y_sela SELB $y_selb CLAMP $y_clamp] {
    route m3 0.2 1.23 $y 9.905 $y
    label_on m3 $net 5.0 $y
}

wire m1 0.26 $x_left $y_tie $x_right $y_tie
wire m1 0.26 $x_left $y_vddp $x_right $y_vddp
wire m1 0.26 $x_left $y_vdd $x_right $y_vdd
rect nwell $x_left 2.21 $x_right [expr {$y_vdd + 0.4}]
label_on m1 VDDP 2.7 $y_vddp
label_on m1 VDD 2.7 $y_vdd
label_on m1 VSS 1.0 $y_tie
property rails "VSS $y_tie VDDP $y_vddp VDD $y_vdd"

finish $x_left $y_tie $x_right [expr {$y_vdd + 0.4}]
quit -noprompt
