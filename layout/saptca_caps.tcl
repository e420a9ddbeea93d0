# Two rows of plates about a horizontal channel, with the sense and drive pairs in two
# columns to the east:
#   row 1  d  Ccn1 Cfn1 | Cfp1 Ccp1  d  Cip  Csp  d
#          channel: inn|inp on the upper track, inp|inn on the lower, crossed at the axis
#   row 2  d  Ccp2 Cfp2 | Cfn2 Ccn2  d  Cin  Csn  d
# inside a ring of dummy plates on vss. Every input plate taps straight into the channel,
# whose tracks run on metal4 between vss shields over a vss metal3 plane and end in
# metal2 pins on the east edge. At the west end both inputs also turn north in a strip
# along the west edge, up to the switch leaf's reset gates. Bottom plates leave on metal2
# under the plates and under the plane, and join on metal1 under the north ring.

source layout/draw.tcl

drc off
cellname rename (UNNAMED) saptca_caps
load saptca_caps

# plate sizes, um
set cc 22.21
set cf 11.01
set ci 17.2
set cs 8.51

# the OTA's inn pin, from the core's bottom edge; inp sits 1 um above it
set inn_pin_y 27.6

# a strip along the west edge carries both inputs up to the north edge, where the switch
# leaf's input reset gates sit above them (inp at 1.1 um, inn at 1.9 um)
set west_strip 3.6
set branch_inp 1.1
set branch_inn 1.9

# a kit MIM reaches 0.2 um of metal3 past its capm, and 1.66 um on the side of its
# bottom-plate strip (east as generated, west when flipped)
set margin 0.2
set strip_margin 1.66

# columns west to east: name, capm width, strip side
set columns {
    west 2.0 e
    c1 $cc w
    c2 $cf e
    c3 $cf w
    c4 $cc e
    mid 2.0 w
    ci $ci w
    cs $cs e
    east 2.0 w
}
set columns [subst $columns]

# metal3 gaps: strip sides may face at 0.5 um, a capm side needs 1.34 um from any other
# metal3 (capm.11); the s riser runs between the drive and sense columns, 1.34 um from
# the capm on either side. The drive column keeps its o strips on its west side, away
# from s, because any coupling from o to s feeds the amplifier's output straight back
# to its input, and the loop then leaves part of the input common-mode step uncorrected
set gap_strips 0.5
set gap_capm 1.2
set gap_s 2.7

# rows, from the south edge
set ring_y 0.3
set ring_l 2.0
set plate_l $cc
set row2_y [expr {$ring_y + $ring_l + 2 * $margin + $gap_capm}]
set row2_top [expr {$row2_y + $plate_l + 2 * $margin}]
set clear 1.2
set plane_y1 [expr {$row2_top + $clear}]
set plane_y2 [expr {$plane_y1 + 2.8}]
set row1_y [expr {$plane_y2 + $clear}]
set row1_top [expr {$row1_y + $plate_l + 2 * $margin}]
set north_y [expr {$row1_top + $gap_capm}]
set top [expr {$north_y + $ring_l + 2 * $margin + 0.3}]

# channel tracks, lower edges: shields, then inn/inp tracks at the pins' pitch
set shield_l $plane_y1
set track2 [expr {$plane_y1 + 0.7}]
set track1 [expr {$plane_y1 + 1.7}]
set shield_u [expr {$plane_y1 + 2.4}]


# Magic counts metal4 and its edges over the bottom plate as wiring, although the capm
# between them shields it, and so adds 22.8 fF to a half plate of cf. The active plates
# therefore keep the generator's narrowest contact stripe (coverage 1 %), cut down to 1.5 um
# at each end, where a tap can meet it, or in the middle, which leaves 0.36 fF a stub.
# Plates of one size share one generated cell, so each cell is cut once.
proc trim {name keep} {
    global trimmed
    set cell [instance list celldef $name]
    if {[info exists trimmed($cell)]} { return }
    set trimmed($cell) 1
    lassign $::capm($name) x1 y1 x2 y2
    if {$keep eq "ends"} {
        set cuts [list [list [expr {$y1 + 1.7}] [expr {$y2 - 1.7}]]]
    } else {
        set y [expr {($y1 + $y2) / 2.0}]
        set cuts [list [list [expr {$y1 - 0.5}] [expr {$y - 0.75}]] [list [expr {$y + 0.75}] [expr {$y2 + 0.5}]]]
    }
    select cell $name
    edit
    foreach cut $cuts {
        lassign $cut a b
        box [um $x1] [um $a] [um $x2] [um $b]
        erase metal4
        erase mimcc
        # erasing the contact takes the capm under it, which is painted back
        box [um $x1] [um [expr {max($a, $y1)}]] [um $x2] [um [expr {min($b, $y2)}]]
        paint mimcap
    }
    select top cell
    edit
    select clear
}

# x of the bottom plate's metal3 beside the capm, on the strip side, clear of the capm
proc strip_x {name side} {
    lassign $::capm($name) x1 y1 x2 y2
    if {$side eq "e"} { return [expr {$x2 + 0.5}] }
    return [expr {$x1 - 0.5}]
}

# column positions
set x [expr {0.3 + $west_strip}]
set previous ""
foreach {column w side} $columns {
    if {$previous ne ""} {
        if {$previous eq "ci"} {
            set x [expr {$x + $gap_s}]
        } elseif {$previous_side eq "e" && $side eq "w"} {
            set x [expr {$x + $gap_strips}]
        } else {
            set x [expr {$x + $gap_capm}]
        }
    }
    set column_x($column) $x
    set column_w($column) $w
    set column_side($column) $side
    set x [expr {$x + $w + $margin + $strip_margin}]
    set previous $column
    set previous_side $side
}
# the input pins' stacks stand east of the last dummy, their metal3 1.34 um from its capm
set pin_x [expr {$x - $margin + 1.54}]
set width [expr {$pin_x + 0.5}]
set axis [expr {($column_x(c2) + $column_w(c2) + $margin + $strip_margin + $column_x(c3)) / 2.0}]

# plates
foreach {y names} [list $row1_y {c1 xccn1 c2 xcfn1 c3 xcfp1 c4 xccp1} \
                        $row2_y {c1 xccp2 c2 xcfp2 c3 xcfn2 c4 xccn2}] {
    foreach {column name} $names {
        mim $name $column_x($column) $y $column_w($column) $plate_l $column_side($column) 1
    }
}
foreach {name y} [list xcip $row1_y xcin [expr {$row2_top - $ci - 2 * $margin}]] {
    mim $name $column_x(ci) $y $ci $ci w 1
}
foreach {name y} [list xcsp $row1_y xcsn [expr {$row2_top - $cs - 2 * $margin}]] {
    mim $name $column_x(cs) $y $cs $cs e +1
}
foreach name {xccn1 xcfn1 xcip} { trim $name ends }
trim xcsp ends

# dummy ring: a strip under and over every column, and the three dummy columns
set dummies {}
foreach {column w side} $columns {
    foreach {place y l} [list s $ring_y $ring_l n $north_y $ring_l] {
        mim d${place}_$column $column_x($column) $y $w $l $side
        lappend dummies d${place}_$column $side
    }
}
foreach column {west mid east} {
    foreach {place y} [list 2 $row2_y 1 $row1_y] {
        mim d${place}_$column $column_x($column) $y 2.0 $plate_l $column_side($column)
        lappend dummies d${place}_$column $column_side($column)
    }
}

# vss: rail, plane under the channel, dummies shorted in metal4
rect metal1 0 0 $width 1.0
foreach {column w side} $columns {
    set x [strip_x ds_$column $side]
    via1 $x 0.7
    via2 $x 0.7
}
rect metal3 0.3 $plane_y1 [expr {$pin_x - 0.6}] $plane_y2
foreach {place y x} [list s [centre_y ds_c1] 0.5 n [centre_y dn_c1] [expr {$west_strip - 1.0}]] {
    rect metal4 $x [expr {$y - 0.4}] [expr {$width - 0.5}] [expr {$y + 0.4}]
}
foreach {name side} $dummies {
    lassign $capm($name) x1 y1 x2 y2
    set y [centre_y $name]
    if {$side eq "e"} {
        rect metal4 [expr {$x2 - 0.5}] [expr {$y - 0.4}] [expr {$x2 + $strip_margin - 0.02}] [expr {$y + 0.4}]
    } else {
        rect metal4 [expr {$x1 - $strip_margin + 0.02}] [expr {$y - 0.4}] [expr {$x1 + 0.5}] [expr {$y + 0.4}]
    }
}

# input taps into the channel, each capm's middle on metal4
set holes_u {}
set holes_l {}
proc tap {name} {
    global capm track1 track2 holes_u holes_l
    lassign $capm($name) x1 y1 x2 y2
    set x [centre_x $name]
    if {$y1 > $track1} {
        rect metal4 [expr {$x - 0.5}] $track1 [expr {$x + 0.5}] [expr {$y1 + 0.5}]
        lappend holes_u [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
    } else {
        rect metal4 [expr {$x - 0.5}] [expr {$y2 - 0.5}] [expr {$x + 0.5}] [expr {$track2 + 0.4}]
        lappend holes_l [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
    }
}
foreach name {xccn1 xcfn1 xcfp1 xccp1 xcip xccp2 xcfp2 xcfn2 xccn2 xcin} {
    tap $name
}

# the sense plates' bottom strips carry the inputs down or up to the channel
set strip2 [expr {$column_x(cs) + $cs + $margin + $strip_margin - 0.02}]
set strip1 [expr {$strip2 - 0.48}]
rect metal4 $strip1 $track1 $strip2 [expr {$row1_y + 0.5}]
rect metal4 $strip1 [expr {$row2_top - 0.5}] $strip2 [expr {$track2 + 0.4}]
lappend holes_u [list $strip1 $strip2]
lappend holes_l [list $strip1 $strip2]

# tracks; the two cross at the axis, inp on metal4 and inn under it on metal3
set west_end [expr {[centre_x xccn1] - 0.5}]
set jog_x [expr {$column_x(east) - 0.22}]
set drop [expr {$track2 - $inn_pin_y}]
rect metal4 [expr {$branch_inn - 0.2}] $track1 [expr {$axis - 0.5}] [expr {$track1 + 0.4}]
rect metal4 [expr {$branch_inp - 0.2}] $track2 [expr {$axis + 0.2}] [expr {$track2 + 0.4}]

# west of the axis inn is on the upper track and inp on the lower, so inp turns north
# further west and neither crosses the other
rect metal4 [expr {$branch_inn - 0.2}] $track1 [expr {$branch_inn + 0.2}] $top
rect metal4 [expr {$branch_inp - 0.2}] $track2 [expr {$branch_inp + 0.2}] $top
rect metal4 [expr {$axis - 0.2}] $track2 [expr {$axis + 0.2}] [expr {$track1 + 0.4}]
rect metal4 [expr {$axis - 0.2}] $track1 [expr {$jog_x + 1.8}] [expr {$track1 + 0.4}]
rect metal4 [expr {$axis + 0.5}] $track2 [expr {$jog_x + 1.1}] [expr {$track2 + 0.4}]
box [um [expr {$axis - 1.2}]] [um [expr {$track2 - 0.3}]] [um [expr {$axis + 1.2}]] [um [expr {$track1 + 0.7}]]
erase metal3
rect metal3 [expr {$axis - 0.9}] $track2 [expr {$axis + 0.9}] [expr {$track1 + 0.4}]
via3 [expr {$axis - 0.7}] [expr {$track1 + 0.2}]
via3 [expr {$axis + 0.7}] [expr {$track2 + 0.2}]

# shields, with a via to the plane every few um
# via centres on a 10 nm grid keep both edges of the cut on the 5 nm grid
proc shield {y x1 x2 holes} {
    set start $x1
    foreach hole [lsort -real -index 0 $holes] {
        lassign $hole a b
        lappend pieces [list $start [expr {$a - 0.3}]]
        set start [expr {$b + 0.3}]
    }
    lappend pieces [list $start $x2]
    foreach piece $pieces {
        lassign $piece a b
        rect metal4 $a $y $b [expr {$y + 0.4}]
        set count [expr {max(1, int(($b - $a) / 6.0))}]
        for {set i 0} {$i < $count} {incr i} {
            via3 [expr {round(($a + ($b - $a) * ($i + 0.5) / $count) * 100) / 100.0}] [expr {$y + 0.2}]
        }
    }
}
shield $shield_u [expr {$west_strip - 1.0}] [expr {$jog_x + 2.5}] $holes_u
shield $shield_l 0.5 [expr {$jog_x + 0.4}] $holes_l

# east end: the four lines step down to the pins' heights, lowest first, and past the
# last dummy the inputs drop to metal2, the OTA's pin layer
foreach {y offset end} [list $shield_l 0.0 $width $track2 0.7 $pin_x $track1 1.4 $pin_x $shield_u 2.1 $width] {
    set x [expr {$jog_x + $offset}]
    rect metal4 $x [expr {$y - $drop}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 $x [expr {$y - $drop}] $end [expr {$y - $drop + 0.4}]
}
foreach y [list $track1 $track2] {
    set y [expr {$y - $drop + 0.2}]
    stack $pin_x $y
    rect metal2 $pin_x [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# dummy columns tie the shields and both rings together
# the west tie stops at the shields, where the inputs pass on their way to the west strip
set x [centre_x d1_west]
rect metal4 [expr {$x - 0.4}] [expr {[centre_y ds_west] - 0.4}] [expr {$x + 0.4}] [expr {$shield_l + 0.4}]
rect metal4 [expr {$x - 0.4}] $shield_u [expr {$x + 0.4}] [expr {[centre_y dn_west] + 0.4}]
foreach {column x low high} [list \
        mid [centre_x d1_mid] [expr {$shield_l + 0.4}] $shield_u \
        east [expr {$column_x(east) + 3.0}] [expr {$shield_l - $drop + 0.4}] [expr {$shield_u - $drop}]] {
    rect metal4 [expr {$x - 0.4}] [expr {[centre_y ds_$column] - 0.4}] [expr {$x + 0.4}] $low
    rect metal4 [expr {$x - 0.4}] $high [expr {$x + 0.4}] [expr {[centre_y dn_$column] + 0.4}]
}

# bottom plates on metal2: a riser per column from the lower row, under the plane, up to
# the north joins on metal1
proc riser {x y1 y2} { rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
set low_via [expr {$row2_top - 0.6}]
set high_via [expr {$row1_y + 0.6}]
set own_via [expr {$row1_top - 0.6}]
set join_exn [expr {$north_y + 0.3}]
set join_outn [expr {$north_y + 1.0}]
set join_outp [expr {$north_y + 1.7}]

set exn_w [strip_x xccp2 w]
set exn_e [strip_x xccn2 e]
set outp_own [strip_x xcfn1 e]
set outn_own [strip_x xcfp1 w]
set outn_low [expr {[lindex $capm(xcfp2) 0] + 2.5}]
set outp_low [expr {[lindex $capm(xcfn2) 2] - 2.5}]
set o_x [strip_x xcin w]
set s_x [expr {[lindex $capm(xcin) 2] + 1.54}]

foreach x [list $exn_w $exn_e $o_x] {
    via2 $x $low_via
    via2 $x $high_via
}
riser $exn_w [expr {$low_via - 0.2}] $top
riser $exn_e [expr {$low_via - 0.2}] [expr {$join_exn + 0.4}]
riser $o_x [expr {$low_via - 0.2}] $top

via2 $outp_own $own_via
via2 $outn_own $own_via
riser $outp_own [expr {$own_via - 0.2}] $top
riser $outn_own [expr {$own_via - 0.2}] $top

via2 $outp_own $low_via
rect metal2 [expr {$outn_low - 0.2}] [expr {$low_via - 0.2}] [expr {$outp_own + 0.2}] [expr {$low_via + 0.2}]
riser $outn_low [expr {$low_via - 0.2}] [expr {$join_outn + 0.4}]
via2 $outn_own $low_via
rect metal2 [expr {$outn_own - 0.2}] [expr {$low_via - 0.2}] [expr {$outp_low + 0.2}] [expr {$low_via + 0.2}]
riser $outp_low [expr {$low_via - 0.2}] [expr {$join_outp + 0.4}]

foreach {y xa xb} [list $join_exn $exn_w $exn_e $join_outn $outn_low $outn_own $join_outp $outp_own $outp_low] {
    rect metal1 [expr {$xa - 0.2}] $y [expr {$xb + 0.2}] [expr {$y + 0.4}]
    via1 $xa [expr {$y + 0.2}]
    via1 $xb [expr {$y + 0.2}]
}

# s: each top plate's contact leaves from its outer end to a landing beyond the plate, and
# both landings join a riser in the gap between the drive and sense columns. The riser
# runs under a vss metal3 line, with a vss metal2 line on its west, because any coupling
# from o to s feeds the amplifier's output straight back to its input
set s_contact [expr {[lindex $capm(xcsp) 0] + 0.36}]
set s_high [expr {[lindex $capm(xcsp) 3] + 1.7}]
set s_low [expr {[lindex $capm(xcsn) 1] - 1.7}]
foreach {name y end} [list xcsp $s_high 3 xcsn $s_low 1] {
    rect metal4 [expr {$s_contact - 0.2}] [expr {[lindex $capm($name) $end] + ($end == 3 ? -1.5 : 1.5)}] [expr {$s_contact + 0.2}] $y
    stack $s_contact $y
    rect metal2 [expr {$s_x - 0.2}] [expr {$y - 0.2}] $s_contact [expr {$y + 0.2}]
}
riser $s_x [expr {$s_low - 0.2}] $top
rect metal3 [expr {[lindex $capm(xcin) 2] + 1.34}] [expr {$s_low - 1.0}] [expr {[lindex $capm(xcsn) 0] - 1.34}] $top
set s_shield [expr {$s_x - 0.57}]
rect metal2 [expr {$s_shield - 0.175}] 0.3 [expr {$s_shield + 0.175}] $top
via1 $s_shield 0.5

# ports
pin vss metal1 0 0 $width 1.0 1
pin inp metal2 [expr {$width - 0.4}] [expr {$track1 - $drop}] $width [expr {$track1 - $drop + 0.4}] 2
pin inn metal2 [expr {$width - 0.4}] [expr {$track2 - $drop}] $width [expr {$track2 - $drop + 0.4}] 3
set index 4
foreach {name x} [list outp $outp_own outn $outn_own exn $exn_w s $s_x o $o_x] {
    pin $name metal2 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
    incr index
}

puts [format "size: %.3f x %.3f" $width $top]
finish saptca_caps
