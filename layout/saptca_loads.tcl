# Two rows of four plates about a horizontal channel, the two loads in a cross-quad:
#   row 1  d  P1 P2 | N1 N2  d
#          channel: outp|outn on the upper track, outn|outp on the lower, crossed at the axis
#   row 2  d  N3 N4 | P3 P4  d
# inside a ring of dummy plates. Every bottom plate is on vss. Each plate taps its top
# plate from the channel's side into the nearer track, and both tracks end in metal4 pins
# on the east edge. The bottom-plate strips of row 1 join the north ring and those of
# row 2 the south ring, which reaches the vss rail through the ring's own strips.

source layout/draw.tcl

drc off
cellname rename (UNNAMED) saptca_loads
load saptca_loads

# plate size, um: 1.25 pF, four to an output
set plate_w 21.2
set plate_l 29.1

# a kit MIM reaches 0.2 um of metal3 past its capm, and 1.66 um on the side of its
# bottom-plate strip (east as generated, west when flipped)
set margin 0.2
set strip_margin 1.66

# columns west to east: name, capm width, strip side
set columns [subst {
    west 2.0 e
    c1 $plate_w w
    c2 $plate_w e
    c3 $plate_w w
    c4 $plate_w e
    east 2.0 w
}]

# metal3 gaps: facing strips 0.5 um, a capm side 1.2 um
set gap_strips 0.5
set gap_capm 1.2

# rows from the south edge, with the channel's metal3 crossing 1.34 um from the capm
set ring_y 0.3
set ring_l 2.0
set row2_y [expr {$ring_y + $ring_l + 2 * $margin + $gap_capm}]
set row2_top [expr {$row2_y + $plate_l + 2 * $margin}]
set row1_y [expr {$row2_top + 4.4}]
set row1_top [expr {$row1_y + $plate_l + 2 * $margin}]
set north_y [expr {$row1_top + $gap_capm}]
set top [expr {$north_y + $ring_l + 2 * $margin + 0.3}]

# track lower edges
set track_l [expr {$row2_top + 1.7}]
set track_u [expr {$track_l + 1.0}]

# x range of the bottom-plate strip beside the capm, clear of the capm
proc strip {name side} {
    lassign $::capm($name) x1 y1 x2 y2
    if {$side eq "e"} { return [list [expr {$x2 + 0.5}] [expr {$x2 + $::strip_margin - 0.02}]] }
    return [list [expr {$x1 - $::strip_margin + 0.02}] [expr {$x1 - 0.5}]]
}

# column positions
set x 0.3
set previous_side ""
foreach {column w side} $columns {
    if {$previous_side eq "e" && $side eq "w"} {
        set x [expr {$x + $gap_strips}]
    } elseif {$previous_side ne ""} {
        set x [expr {$x + $gap_capm}]
    }
    set column_x($column) $x
    set column_side($column) $side
    set x [expr {$x + $w + $margin + $strip_margin}]
    set previous_side $side
}
set width [expr {$x + 0.3}]
set axis [expr {($column_x(c2) + $plate_w + $margin + $strip_margin + $column_x(c3)) / 2.0}]

# plates and dummies
set loads [list \
    xlp1 c1 $row1_y xlp2 c2 $row1_y xln1 c3 $row1_y xln2 c4 $row1_y \
    xln3 c1 $row2_y xln4 c2 $row2_y xlp3 c3 $row2_y xlp4 c4 $row2_y]
foreach {name column y} $loads {
    # the narrowest top contact (coverage 1), since Magic counts metal4 over the bottom
    # plate as wiring between the plates; the dummies keep the full contact
    mim $name $column_x($column) $y $plate_w $plate_l $column_side($column) 1
}
set dummies {}
foreach {column w side} $columns {
    foreach {place y} [list s $ring_y n $north_y] {
        mim d${place}_$column $column_x($column) $y $w $ring_l $side
        lappend dummies d${place}_$column $side
    }
}
foreach column {west east} {
    foreach {place y} [list 2 $row2_y 1 $row1_y] {
        mim d${place}_$column $column_x($column) $y 2.0 $plate_l $column_side($column)
        lappend dummies d${place}_$column $column_side($column)
    }
}

# vss: rail, dummies shorted in metal4 along both rings and across each dummy
rect metal1 0 0 $width 1.0
foreach {column w side} $columns {
    lassign $capm(ds_$column) x1 y1 x2 y2
    set x [expr {$side eq "e" ? $x2 + 0.5 : $x1 - 0.5}]
    via1 $x 0.7
    via2 $x 0.7
}
foreach place {s n} {
    set y [centre_y d${place}_c1]
    rect metal4 0.5 [expr {$y - 0.4}] [expr {$width - 0.5}] [expr {$y + 0.4}]
}
foreach {name side} $dummies {
    lassign $capm($name) x1 y1 x2 y2
    lassign [strip $name $side] a b
    set y [centre_y $name]
    if {$side eq "e"} { set a [expr {$x2 - 0.5}] } else { set b [expr {$x1 + 0.5}] }
    rect metal4 $a [expr {$y - 0.4}] $b [expr {$y + 0.4}]
}

# the dummy columns tie both rings, and the east one leaves the channel to the tracks
set x [centre_x d1_west]
rect metal4 [expr {$x - 0.4}] [centre_y ds_west] [expr {$x + 0.4}] [centre_y dn_west]
set x [centre_x d1_east]
rect metal4 [expr {$x - 0.4}] [centre_y ds_east] [expr {$x + 0.4}] $row2_top
rect metal4 [expr {$x - 0.4}] $row1_y [expr {$x + 0.4}] [centre_y dn_east]

# bottom plates of the loads to the ring on their own side
foreach {name column y} $loads {
    lassign [strip $name $column_side($column)] a b
    if {$y == $row1_y} {
        rect metal4 $a [centre_y $name] $b [centre_y dn_$column]
    } else {
        rect metal4 $a [centre_y ds_$column] $b [centre_y $name]
    }
}

# top plates into the tracks
foreach {name column y} $loads {
    set x [centre_x $name]
    lassign $capm($name) x1 y1 x2 y2
    if {$y == $row1_y} {
        rect metal4 [expr {$x - 0.5}] $track_u [expr {$x + 0.5}] [expr {$y1 + 0.5}]
    } else {
        rect metal4 [expr {$x - 0.5}] [expr {$y2 - 0.5}] [expr {$x + 0.5}] [expr {$track_l + 0.4}]
    }
}

# tracks: outp on the upper track west of the axis and on the lower east of it, outn the
# other way round. outn crosses on metal4 and outp under it on metal3
set west_end [expr {[centre_x xlp1] - 0.5}]
rect metal4 $west_end $track_u [expr {$axis - 0.5}] [expr {$track_u + 0.4}]
rect metal4 $west_end $track_l [expr {$axis + 0.2}] [expr {$track_l + 0.4}]
rect metal4 [expr {$axis - 0.2}] $track_l [expr {$axis + 0.2}] [expr {$track_u + 0.4}]
rect metal4 [expr {$axis - 0.2}] $track_u $width [expr {$track_u + 0.4}]
rect metal4 [expr {$axis + 0.5}] $track_l $width [expr {$track_l + 0.4}]
rect metal3 [expr {$axis - 0.9}] $track_l [expr {$axis + 0.9}] [expr {$track_u + 0.4}]
via3 [expr {$axis - 0.7}] [expr {$track_u + 0.2}]
via3 [expr {$axis + 0.7}] [expr {$track_l + 0.2}]

# ports
pin vss metal1 0 0 $width 1.0 1
pin outp metal4 [expr {$width - 0.4}] $track_l $width [expr {$track_l + 0.4}] 2
pin outn metal4 [expr {$width - 0.4}] $track_u $width [expr {$track_u + 0.4}] 3

puts [format "size: %.3f x %.3f" $width $top]
puts [format "tracks: outp %.3f outn %.3f" [expr {$track_l + 0.2}] [expr {$track_u + 0.2}]]
finish saptca_loads
