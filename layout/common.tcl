drc off
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire of given width along a horizontal or vertical segment
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# a path through the given points, its ends and corners squared off
proc route {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# transistor from the kit's generator, gate centre at (x, y); orient 90 turns the gate horizontal
# each parameter set gets a cell named after its leaf, because the generator's own names come from a
# short hash that can repeat across parameter sets, and the column reads all leaves back together
proc mos {model w l x y {orient 0} {extra {}}} {
    set params [list w $w l $l m 1 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0 {*}$extra]
    set key [list $model {*}$params]
    if {![dict exists $::devices $key]} {
        set generated [magic::gencell_makecell sg13g2::$model {*}$params]
        set cell ${::top}_[string range $model 5 end]_[dict size $::devices]
        cellname rename $generated $cell
        dict set ::devices $key $cell
    }
    load $::top
    return [getcell [dict get $::devices $key] $orient child 0 0 parent [um $x] [um $y]]
}

proc nmos {w l x y {orient 0} {extra {}}} { return [mos sg13_lv_nmos $w $l $x $y $orient $extra] }
proc pmos {w l x y {orient 0} {extra {}}} { return [mos sg13_lv_pmos $w $l $x $y $orient $extra] }

# poly contact with its metal1 pad, the pad long in the direction given
proc polycontact {x y {direction vertical}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$direction eq "vertical"} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
}

# via1 with its pads; the metal1 pad is long in the direction given
proc via1 {x y {direction vertical}} {
    if {$direction eq "vertical"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y {direction vertical}} {
    if {$direction eq "vertical"} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate and well ties, a row of contacts along x
proc tie {kind x1 x2 y} {
    if {$kind eq "substrate"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

# a port label, also kept in the cell's ports property for the column
# the label sits on a small square of its own metal, so that a label over a placed leaf has a shape
# in the cell that holds it
proc label_on {layer name x y} {
    set half [expr {$layer eq "m1" ? 0.08 : 0.1}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    lappend ::ports $name $layer $x $y
}

proc start {name} {
    set ::top $name
    set ::ports {}
    set ::devices {}
    cellname create $name
    load $name
    box 0 0 0 0
}

# the abutment box, kept as a property so that the column can read the pitch
proc finish {x1 y1 x2 y2} {
    property ports $::ports
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
    select top cell
    writeall force
    gds write $::top.gds
}
