# procedures for single-finger transistors drawn in rows, shared by the switch and
# amplifier scripts; each script keeps the geometry of its devices in F

# device geometry
# the generator shifts the diffusion away from the gate contact; F holds kind x y w l gate
proc fet {name model w l gate x y} {
    global F
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set shift [dict get {n,top 0.155 n,bottom -0.155 p,top 0.18 p,bottom -0.18} $kind,$gate]
    device $model $name $x [expr {$y + $shift}] \
        [list w $w l $l topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set F($name) [list $kind $x $y $w $l $gate]
}

proc geometry {name} { return $::F($name) }

proc sd {name side} {
    lassign [geometry $name] kind x y w l
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

proc diff_edge {name side} {
    lassign [geometry $name] kind x y w
    return [expr {$y + $side * $w / 2.0}]
}

# ring edges: far from the contact on the contact's side, close on the other
proc ring_edge {name side} {
    lassign [geometry $name] kind x y w l gate
    set toward [expr {$gate eq "top" ? 1 : -1}]
    if {$side == $toward} {
        set gap [expr {$kind eq "n" ? 0.87 : 0.92}]
    } else {
        set gap 0.56
    }
    return [expr {$y + $side * ($w / 2.0 + $gap)}]
}

proc ring_x {name side} {
    lassign [geometry $name] kind x y w l
    return [expr {$x + $side * ($l / 2.0 + 0.8)}]
}

# gate contact's outer edge
proc pad_edge {name} {
    lassign [geometry $name] kind x y w l gate
    set reach [expr {$kind eq "n" ? 0.39 : 0.435}]
    if {$gate eq "top"} { return [expr {$y + $w / 2.0 + $reach}] }
    return [expr {$y - $w / 2.0 - $reach}]
}

# via1 narrow enough for strips 0.44 um apart
proc sdvia {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# strip vias every 1.6 um along a diffusion, joined by a metal2 strip from y_from
proc strip {name side y_from} {
    set x [sd $name $side]
    set bottom [expr {[diff_edge $name -1] + 0.2}]
    set top [expr {[diff_edge $name 1] - 0.2}]
    set count [expr {max(1, int(($top - $bottom) / 1.6) + 1)}]
    set step [expr {$count > 1 ? ($top - $bottom) / ($count - 1) : 0}]
    set y1 [expr {$count > 1 ? $bottom : ($bottom + $top) / 2.0}]
    for {set k 0} {$k < $count} {incr k} { sdvia $x [expr {$y1 + $k * $step}] }
    set y2 [expr {$count > 1 ? $top : $y1}]
    rect metal2 [expr {$x - 0.13}] [expr {min($y_from, $y1) - 0.16}] [expr {$x + 0.13}] [expr {max($y_from, $y2) + 0.16}]
}

# gate contact out to a metal2 bus
proc gate_bus {name y} {
    lassign [geometry $name] kind x
    rect metal1 [expr {$x - 0.145}] [pad_edge $name] [expr {$x + 0.145}] $y
    via1 $x $y
}

# source strip run out in metal1 to a rail, tied to the ring where it crosses
proc source_rail {name side rail_y} {
    set x [sd $name $side]
    set direction [expr {$rail_y > [lindex [geometry $name] 2] ? 1 : -1}]
    rect metal1 [expr {$x - 0.115}] [diff_edge $name $direction] [expr {$x + 0.115}] $rail_y
    mcon $x [expr {[ring_edge $name $direction] - $direction * 0.085}]
}

# a metal4 drop from x y1 to a metal2 bus at y2
proc drop {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# an inverter column: NMOS with its gate contact up, PMOS with its gate contact down.
# Returns its input's x, its output's x and the height of the link between columns
proc inverter {name model_n wn model_p wp l x} {
    global n_bottom p_bottom link_y rail height
    set n ${name}n
    set p ${name}p
    fet $n $model_n $wn $l top $x [expr {$n_bottom + $wn / 2.0}]
    fet $p $model_p $wp $l bottom $x [expr {$p_bottom + $wp / 2.0}]
    rect metal1 [expr {$x - 0.145}] [expr {[pad_edge $n] - 0.23}] [expr {$x + 0.145}] [expr {[pad_edge $p] + 0.23}]
    set in_x [expr {$x - $l / 2.0 - 0.5}]
    rect metal1 [expr {$in_x - 0.16}] [expr {$link_y - 0.145}] [expr {$x + 0.145}] [expr {$link_y + 0.145}]
    via1 $in_x $link_y
    via2 $in_x $link_y
    strip $n 1 [lindex [geometry $n] 2]
    strip $p 1 [lindex [geometry $n] 2]
    source_rail $n -1 $rail
    source_rail $p -1 [expr {$height - $rail}]
    return [list $in_x [sd $n 1] $link_y]
}

# inverter's output on to the next one's input
proc link {from to} {
    set y [lindex $to 2]
    rect metal3 [expr {[lindex $from 1] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $to 0] + 0.2}] [expr {$y + 0.2}]
    via2 [lindex $from 1] $y
}
