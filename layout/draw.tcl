# drawing procedures that every layout script sources; coordinates in um, snapped to the
# 5 nm grid

proc um {v} { return [format "%.3fum" [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias centred on x y, each with its landings
proc mcon {x y} {
    rect locali [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 to metal4, with a metal3 landing tall enough for its area rule
proc stack {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.325}] [expr {$x + 0.2}] [expr {$y + 0.325}]
    via3 $x $y
}

# a tap bar along a horizontal or vertical centre line, local interconnect over the tap
# as the kit's guard rings are drawn; kind p ties the substrate, n a well
proc tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set contact psc; set diffusion psd} else {set contact nsc; set diffusion nsd}
    if {$y1 == $y2} {
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        paint $diffusion
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        paint $diffusion
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    }
}

# a kit generator's device centred on x y; returns its bounding box in um
proc device {type name x y params} {
    box 0 0 0 0
    set p [sky130::${type}_defaults]
    foreach {key value} $params { dict set p $key $value }
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set bounds [select bbox]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    move to [um $x1] [um $y1]
    select clear
    return [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $height}]]
}

# a drawn leaf's gds placed with its lower left corner at x y
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Magic's own DRC count, then the leaf's gds, and out
proc finish {cell} {
    select clear
    drc on
    drc check
    drc catchup
    puts "drc count: [drc list count total]"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    quit -noprompt
}

# unit NAME TYPE W L NF PADS XL YB: one generator device with W a finger, its
# diffusion's lower left corner at XL YB and its gate contacts on the PADS side
proc unit {name type w l nf pads xl yb} {
    global U
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf; dict set p guard 0
    if {$pads eq "top"} {dict set p botc 0} else {dict set p topc 0}
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    set bounds [select bbox]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    # the nwell of a pfet reaches past its diffusion
    if {$type eq "pfet"} {set ox 0.18; set bare 0.31} else {set ox 0.0; set bare 0.13}
    if {$pads eq "top"} {set oy $bare} else {set oy [expr {$height - $w - $bare}]}
    move to [um [expr {$xl - $ox}]] [um [expr {$yb - $oy}]]
    select clear
    set U($name,xl) $xl; set U($name,yb) $yb; set U($name,yt) [expr {$yb + $w}]
    set U($name,l) $l; set U($name,nf) $nf; set U($name,pads) $pads; set U($name,type) $type
    set U($name,xr) [expr {$xl + $nf * $l + ($nf + 1) * 0.29}]
}
proc uw {nf l} { return [expr {$nf * $l + ($nf + 1) * 0.29}] }

# x of stripe I (0 .. nf) of a unit
proc sx {name i} {
    global U
    return [expr {$U($name,xl) + 0.145 + $i * ($U($name,l) + 0.29)}]
}

# a MIM by the lower left corner of its metal3, flipped when its bottom-plate strip is
# on the west (side w); records its capm box in capm(NAME). The caller sets margin and
# strip_margin
proc mim {name x1 y1 w l side {coverage 100}} {
    global capm margin strip_margin
    set size_x [expr {$w + $margin + $strip_margin}]
    set size_y [expr {$l + 2 * $margin}]
    device sky130_fd_pr__cap_mim_m3_1 $name [expr {$x1 + $size_x / 2.0}] [expr {$y1 + $size_y / 2.0}] [list w $w l $l ccov $coverage]
    if {$side eq "w"} {
        select cell $name
        sideways
        select clear
        set cx [expr {$x1 + $strip_margin}]
    } else {
        set cx [expr {$x1 + $margin}]
    }
    set capm($name) [list $cx [expr {$y1 + $margin}] [expr {$cx + $w}] [expr {$y1 + $margin + $l}]]
}

# centre of a MIM's capm box, as mim records it
proc centre_x {name} {
    lassign $::capm($name) x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc centre_y {name} {
    lassign $::capm($name) x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}
