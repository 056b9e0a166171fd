source [file join [file dirname [info script]] common.tcl]

# the leaves were written to this folder by their own scripts
foreach leaf {write_driver precharge bitcell sense_amp} {
    load $leaf
}
start column

set rows 16
set x_leaf_edge -1.71
set strap_x {VSS -2.4 VDDP -3.4 VDD -4.3}

# place a leaf with its origin at (0, y); upside down leaves hang below y
proc place {leaf y flipped} {
    if {$flipped} {
        getcell $leaf v child 0 0 parent 0 [um $y]
    } else {
        getcell $leaf child 0 0 parent 0 [um $y]
    }
    lappend ::placed $leaf $y $flipped
}

proc leaf_y {y flipped local} {
    return [expr {$flipped ? $y - $local : $y + $local}]
}

# a rail of a leaf, the last of that name
proc rail {leaf net} {
    foreach {name y} [cellname list property $leaf rails] {
        if {$name eq $net} { set found $y }
    }
    return $found
}

# stack, bottom to top: write driver, precharge upside down so they share VDD, the cells, the sense amplifier
set placed {}
set cell_height [rail bitcell VDD]
place write_driver 0 0
set y_array [expr {[rail write_driver VDD] + [rail precharge VDD]}]
place precharge $y_array 1
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        place bitcell [expr {$y_array + ($row + 1) * $cell_height}] 1
    } else {
        place bitcell [expr {$y_array + $row * $cell_height}] 0
    }
}
set y_sense [expr {$y_array + $rows * $cell_height}]
place sense_amp $y_sense 0
set y_top [expr {$y_sense + [rail sense_amp VSS]}]

# supply straps on metal4 at the left, fed from every rail
proc stack {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {net x} $strap_x {
    wire m4 0.38 $x -0.3 $x [expr {$y_top + 0.3}]
}
foreach {leaf y flipped} $placed {
    set rails [cellname list property $leaf rails]
    foreach {net local} $rails {
        set y_rail [leaf_y $y $flipped $local]
        set x [dict get $strap_x $net]
        if {$leaf ne "sense_amp"} {
            wire m1 0.26 [expr {$x - 0.19}] $y_rail $x_leaf_edge $y_rail
        }
        stack $x $y_rail
    }
}

# ports of the column, labelled on the leaves' own shapes
set wanted {write_driver {DIN CLK WE} precharge {PRE_N HOLD} sense_amp {SAE ISO DOUT}}
set row 0
foreach {leaf y flipped} $placed {
    set ports [cellname list property $leaf ports]
    foreach {name layer x local} $ports {
        if {$leaf eq "bitcell" && $name in {WWL RWL}} {
            label_on $layer $name$row $x [leaf_y $y $flipped $local]
        } elseif {[dict exists $wanted $leaf] && $name in [dict get $wanted $leaf]} {
            label_on $layer $name $x [leaf_y $y $flipped $local]
        }
    }
    if {$leaf eq "bitcell"} { incr row }
}
foreach {net x} $strap_x {
    label_on m4 $net $x 1.0
}

# save the column alone, because writing every cell would rewrite the leaves' own files on the
# column's grid and spoil the next column-only build
select top cell
save column
gds write column.gds
quit -noprompt
