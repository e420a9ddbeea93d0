# West to east: the drive of the gate at az and of the shunt, the gate at az, xri under the
# far-end capacitor, the shunt, the drive of the gate at s, the gate at s beside its dummy,
# then the amplifier's rows (bias units, input pair, mirror, each with end dummies), xa5,
# and the Miller capacitor over the folded zero resistor. Gate buses run on metal2 below
# the nmos row and above the pmos row, links between gate columns on metal3, and rst on
# metal3 along the north edge.

source layout/draw.tcl
source layout/fets.tcl

drc off
cellname rename (UNNAMED) saptca_icmfb
load saptca_icmfb

# floor plan, um
set height 23.0
set rail 1.0
set vdd_y [expr {$height - $rail}]
set n_bottom 5.8
set p_bottom 12.37
set link_y 10.9
set bus {hold 3.8 join 4.4 rstt 4.4 rstd 5.0 joinb 21.0 rstb 21.0 holdb 21.6 rstt_p 21.6}
set rst_y 22.45
set far_y 6.6
set s_y 13.0
set vcm_run 14.0

# ring tied to a rail by its own metal1 line
proc ring_rail {name rail_y} {
    set x [expr {[ring_x $name -1] + 0.085}]
    set direction [expr {$rail_y > [lindex [geometry $name] 2] ? 1 : -1}]
    set y [expr {[ring_edge $name $direction] - $direction * 0.085}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $rail_y
}

# a dummy: every terminal under one metal1 plate, run out to a rail through its ring
proc dummy {name rail_y} {
    lassign [geometry $name] kind x y w l
    set half [expr {$l / 2.0 + 0.26}]
    set pad [pad_edge $name]
    rect metal1 [expr {$x - $half}] [expr {min($pad, $y - $w / 2.0)}] [expr {$x + $half}] [expr {max($pad, $y + $w / 2.0)}]
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $rail_y
    set direction [expr {$rail_y > $y ? 1 : -1}]
    mcon $x [expr {[ring_edge $name $direction] - $direction * 0.085}]
}

# rings of neighbouring devices joined in local interconnect along one side
proc ring_bridge {left right side} {
    set y [expr {[ring_edge $left $side] - $side * 0.085}]
    rect locali [expr {[ring_x $left 1] - 0.17}] [expr {$y - 0.085}] [expr {[ring_x $right -1] + 0.17}] [expr {$y + 0.085}]
}

proc strap {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.15}] }
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
proc line3 {y x1 x2} { rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }

# a gate column without its source and drain wiring: nmos below with its gate contact up,
# pmos above with its gate contact down, the input at link_y; returns the input's x
proc column {n p wn wp l x} {
    global n_bottom p_bottom link_y
    fet $n sky130_fd_pr__nfet_01v8 $wn $l top $x [expr {$n_bottom + $wn / 2.0}]
    fet $p sky130_fd_pr__pfet_01v8 $wp $l bottom $x [expr {$p_bottom + $wp / 2.0}]
    rect metal1 [expr {$x - 0.145}] [expr {[pad_edge $n] - 0.23}] [expr {$x + 0.145}] [expr {[pad_edge $p] + 0.23}]
    set in_x [expr {$x - $l / 2.0 - 0.5}]
    rect metal1 [expr {$in_x - 0.16}] [expr {$link_y - 0.145}] [expr {$x + 0.145}] [expr {$link_y + 0.145}]
    via1 $in_x $link_y
    via2 $in_x $link_y
    return $in_x
}
proc centre {name} { return [lindex [geometry $name] 2] }

# two-input gates from two columns, the output on the east column's east strip. The
# series pair is n for a nand and p for a nor; returns what inverter does (the west
# input's x, the output's x, link_y) and the east input's x
proc gate2 {series west east wn wp x} {
    global rail vdd_y link_y
    set parallel [expr {$series eq "n" ? "p" : "n"}]
    set to_rail [dict create n $rail p $vdd_y]
    set west_in [column ${west}n ${west}p $wn $wp 0.15 $x]
    set east_in [column ${east}n ${east}p $wn $wp 0.15 [expr {$x + 2.15}]]
    source_rail ${west}$series -1 [dict get $to_rail $series]
    source_rail ${west}$parallel -1 [dict get $to_rail $parallel]
    source_rail ${east}$parallel -1 [dict get $to_rail $parallel]
    ring_rail ${east}$series [dict get $to_rail $series]
    strip ${west}$series 1 [centre ${west}$series]
    strip ${east}$series -1 [centre ${east}$series]
    strap [centre ${west}$series] [sd ${west}$series 1] [sd ${east}$series -1]
    strip ${west}$parallel 1 [centre ${west}$parallel]
    strip ${east}n 1 [centre ${east}n]
    strip ${east}p 1 [centre ${east}n]
    strap [centre ${west}$parallel] [sd ${west}$parallel 1] [sd ${east}$parallel 1]
    return [list $west_in [sd ${east}n 1] $link_y $east_in]
}

# a driver's output up or down to its gate buses, each run to x
proc tap {ends tap_y targets} {
    set x [lindex $ends 1]
    stack $x $tap_y
    foreach {y to} $targets {
        drop $x $tap_y $y
        stack $x $y
        rect metal2 [expr {min($x, $to) - 0.14}] [expr {$y - 0.15}] [expr {max($x, $to) + 0.14}] [expr {$y + 0.15}]
    }
}

# an input taken from a metal2 bus by a metal4 drop
proc take {in_x bus_y} {
    global link_y
    stack $in_x $bus_y
    drop $in_x $bus_y $link_y
    stack $in_x $link_y
}

# an input on rst, up to its metal3 run along the north edge
proc rst_input {in_x} {
    global link_y rst_y
    rect metal3 [expr {$in_x - 0.2}] $link_y [expr {$in_x + 0.2}] [expr {$rst_y + 0.2}]
}

# drive of the gate at az and of the shunt: delay1, delay2, joinb, join, hold, holdb
set x 1.55
set drive_1 [inverter xj1 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.5 $x]
set x [expr {$x + 1.05 + 0.4 + 0.875}]
set drive_2 [inverter xj2 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.15 $x]
set x [expr {$x + 2.15}]
set drive_joinb [gate2 n xjbnb xjbna 4 4 $x]
set x [expr {$x + 2 * 2.15}]
set drive_join [inverter xjt sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__pfet_01v8 4 0.15 $x]
set x [expr {$x + 2.15}]
set drive_hold [gate2 p xhpa xhpb 1 2 $x]
set x [expr {$x + 2 * 2.15}]
set drive_holdb [inverter xhb sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15 $x]
set drive_east [expr {$x + 0.875}]
rect nwell 0.5 [expr {[ring_edge xj1p -1] - 0.18}] [expr {$drive_east + 0.18}] [expr {[ring_edge xjbnap 1] + 0.18}]
link $drive_1 $drive_2
link $drive_2 $drive_joinb
link $drive_joinb $drive_join
link $drive_join $drive_hold
link $drive_hold $drive_holdb
set in_x [lindex $drive_1 0]
rst_input $in_x
rst_input [lindex $drive_hold 3]
pin rst metal3 [expr {$in_x - 0.2}] [expr {$height - 0.6}] [expr {$in_x + 0.2}] $height 8

# gate at az: ten fingers a side, mid and az joined on metal3 across each row
proc fingers {name model w l nf pitch y params} {
    global F
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set shift [expr {$kind eq "p" ? 0.18 : 0.0}]
    set box [device $model $name $::g2_x [expr {$y + $shift}] [concat [list w $w l $l nf $nf] $params]]
    set F($name) [list $kind $::g2_x $y $w $l top]
    set first [expr {$::g2_x - $nf * $pitch / 2.0}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$first + $k * $pitch}] }
    return $stripes
}
proc finger_strip {x y w} {
    set bottom [expr {$y - $w / 2.0 + 0.2}]
    set top [expr {$y + $w / 2.0 - 0.2}]
    set count [expr {max(1, int(($top - $bottom) / 1.6) + 1)}]
    set step [expr {($top - $bottom) / ($count - 1)}]
    for {set k 0} {$k < $count} {incr k} { sdvia $x [expr {$bottom + $k * $step}] }
    rect metal2 [expr {$x - 0.13}] [expr {$bottom - 0.16}] [expr {$x + 0.13}] [expr {$top + 0.16}]
}
set g2_x [expr {$drive_east + 0.4 + 0.6 + 4.035}]
set g2n_y 7.0
set g2p_y 15.2
set on_stripes [fingers xon sky130_fd_pr__nfet_01v8_lvt 3 0.15 10 0.48 $g2n_y {topc 0 botc 1}]
set op_stripes [fingers xop sky130_fd_pr__pfet_01v8_lvt 9 0.35 10 0.64 $g2p_y {topc 1 botc 0}]
set az_x [expr {$g2_x - 4.035 - 0.4}]
set mid_x [expr {$g2_x + 4.035 + 0.4}]
foreach {stripes y w az_y mid_y} [list $on_stripes $g2n_y 3 6.3 7.7 $op_stripes $g2p_y 9 18.8 11.6] {
    set k 0
    foreach sx $stripes {
        finger_strip $sx $y $w
        via2 $sx [expr {$k % 2 ? $mid_y : $az_y}]
        incr k
    }
    line3 $az_y $az_x [lindex $stripes end]
    line3 $mid_y [lindex $stripes 0] $mid_x
}
rect metal3 [expr {$az_x - 0.2}] 0 [expr {$az_x + 0.2}] 19.0
pin az metal3 [expr {$az_x - 0.2}] 0 [expr {$az_x + 0.2}] 0.8 5
rect metal3 [expr {$mid_x - 0.2}] 7.5 [expr {$mid_x + 0.2}] 11.8

# the gate contacts alternate between the nmos fingers' ends, so both rows are strapped
# and joined east of the ring
set pad_low [expr {$g2n_y - 1.775}]
set pad_high [expr {$g2n_y + 1.775}]
set strap_east [expr {$g2_x + 3.4}]
foreach y [list $pad_low $pad_high] {
    rect metal1 [expr {$g2_x - 2.305}] [expr {$y - 0.115}] [expr {$strap_east + 0.115}] [expr {$y + 0.115}]
}
rect metal1 [expr {$strap_east - 0.115}] $pad_low [expr {$strap_east + 0.115}] $pad_high
rect metal1 [expr {$g2_x - 0.145}] [dict get $bus join] [expr {$g2_x + 0.145}] $pad_low
via1 $g2_x [dict get $bus join]
set pad_p [expr {$g2p_y + 0.18 + 4.64}]
rect metal1 [expr {$g2_x - 3.035}] [expr {$pad_p - 0.115}] [expr {$g2_x + 3.035}] [expr {$pad_p + 0.115}]
rect metal1 [expr {$g2_x - 0.145}] $pad_p [expr {$g2_x + 0.145}] [dict get $bus joinb]
via1 $g2_x [dict get $bus joinb]

# rings to their rails
set ring_n [expr {$g2n_y - 2.285}]
set ring_p [expr {$g2p_y + 0.18 + 5.155}]
mcon [expr {$g2_x - 2.97}] $ring_n
rect metal1 [expr {$g2_x - 3.115}] $rail [expr {$g2_x - 2.825}] $ring_n
mcon [expr {$g2_x - 3.77}] $ring_p
rect metal1 [expr {$g2_x - 3.915}] $ring_p [expr {$g2_x - 3.625}] $vdd_y
rect nwell [expr {$drive_east + 0.18}] [expr {[ring_edge xj1p -1] - 0.18}] $g2_x [expr {[ring_edge xjbnap 1] + 0.18}]

# gate buses from their drivers
tap $drive_joinb 15.8 [list [dict get $bus joinb] $g2_x]
tap $drive_join 8.6 [list [dict get $bus join] $g2_x]
tap $drive_hold 8.6 [list [dict get $bus hold] $g2_x]
tap $drive_holdb 13.8 [list [dict get $bus holdb] [lindex $drive_joinb 3]]
take [lindex $drive_joinb 3] [dict get $bus holdb]

# xri under the far-end capacitor: mid at its top head, far at its bottom head
set ri_x [expr {$mid_x + 0.4 + 4.43}]
set ri_y 6.4
device sky130_fd_pr__res_high_po_2p85 xri $ri_x $ri_y {w 2.85 l 4.4}
set head_mid [expr {$ri_y + 3.2}]
set head_far [expr {$ri_y - 3.7}]
via1 $ri_x $head_mid
via2 $ri_x $head_mid
line3 $head_mid $mid_x $ri_x
via1 $ri_x $head_far
via2 $ri_x $head_far
rect metal3 [expr {$ri_x - 0.2}] $head_far [expr {$ri_x + 0.2}] $far_y
mcon [expr {$ri_x - 1.2}] [expr {$ri_y - 4.845}]
rect metal1 [expr {$ri_x - 1.345}] $rail [expr {$ri_x - 1.055}] [expr {$ri_y - 4.845}]

# far-end capacitor, flipped so that its bottom-plate contact faces west
set cap_y 16.0
device sky130_fd_pr__cap_mim_m3_1 xcf $ri_x $cap_y {w 7 l 7}
select cell xcf
sideways
select clear
set plate_x [expr {$ri_x - 4.17}]
rect metal4 [expr {$plate_x - 0.24}] 0.6 [expr {$plate_x + 0.24}] [expr {$cap_y + 3.64}]
via3 $plate_x 0.8
via2 $plate_x 0.8
rect metal3 [expr {$plate_x - 0.2}] 0.475 [expr {$plate_x + 0.2}] 1.125
via1 $plate_x 0.8
set top_x [expr {$ri_x + 2.0}]
rect metal4 [expr {$top_x - 0.5}] [expr {$far_y - 0.2}] [expr {$top_x + 0.5}] [expr {$cap_y - 2.0}]
via3 $top_x $far_y

# shunt, far to vcm
set h_x [expr {$ri_x + 4.43 + 0.4 + 1.155}]
fet xhn sky130_fd_pr__nfet_01v8_lvt 3 0.15 bottom $h_x [expr {$n_bottom + 1.5}]
fet xhp sky130_fd_pr__pfet_01v8_lvt 9 0.35 top $h_x 15.2
foreach side {-1 1} {
    strip xhn $side [centre xhn]
    strip xhp $side [centre xhn]
}
ring_rail xhn $rail
ring_rail xhp $vdd_y
rect nwell [expr {$h_x - 1.155}] [expr {[ring_edge xhp -1] - 0.18}] [expr {$h_x + 1.155}] [expr {[ring_edge xhp 1] + 0.18}]
gate_bus xhn [dict get $bus hold]
gate_bus xhp [dict get $bus holdb]
rect metal2 [expr {[lindex $drive_hold 1] - 0.14}] [expr {[dict get $bus hold] - 0.15}] [expr {$h_x + 0.14}] [expr {[dict get $bus hold] + 0.15}]
rect metal2 [expr {[lindex $drive_holdb 1] - 0.14}] [expr {[dict get $bus holdb] - 0.15}] [expr {$h_x + 0.14}] [expr {[dict get $bus holdb] + 0.15}]
via2 [sd xhn -1] $far_y
stack [sd xhp 1] $vcm_run

# drive of the gate at s: rstb, rstt and rstd
set x [expr {$h_x + 1.155 + 0.4 + 0.875}]
set drive_b [gate2 n xibnb xibna 4 8 $x]
set x [expr {$x + 2 * 2.15}]
set drive_t [inverter xit sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__pfet_01v8 4 0.15 $x]
set drive_d [inverter xid sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.15 [expr {$x + 2.15}]]
link $drive_b $drive_t
link $drive_t $drive_d
rect nwell [expr {$h_x - 1.155}] [expr {[ring_edge xibnap -1] - 0.18}] [expr {$x + 2.15 + 1.055}] [expr {[ring_edge xibnap 1] + 0.18}]
take [lindex $drive_b 0] [dict get $bus join]
rect metal2 [expr {$g2_x - 0.14}] [expr {[dict get $bus join] - 0.15}] [expr {[lindex $drive_b 0] + 0.14}] [expr {[dict get $bus join] + 0.15}]
rst_input [lindex $drive_b 3]
line3 $rst_y [lindex $drive_1 0] [lindex $drive_b 3]

# auto-zero gate and its dummy side by side
set z_x [expr {$x + 2.15 + 1.055 + 1.3 + 1.155}]
set zd_x [expr {$z_x + 2.35}]
fet xzn sky130_fd_pr__nfet_01v8_lvt 3 0.15 bottom $z_x [expr {$n_bottom + 1.5}]
fet xzp sky130_fd_pr__pfet_01v8_lvt 9 0.35 top $z_x 15.2
fet xzdn sky130_fd_pr__nfet_01v8_lvt 1.58 0.15 bottom $zd_x [expr {$n_bottom + 0.79}]
fet xzdp sky130_fd_pr__pfet_01v8_lvt 4.66 0.35 top $zd_x [expr {19.7 - 2.33}]
foreach {n p} {xzn xzp xzdn xzdp} {
    foreach side {-1 1} {
        strip $n $side [lindex [geometry $n] 2]
        strip $p $side [lindex [geometry $n] 2]
    }
    ring_rail $n $rail
    ring_rail $p $vdd_y
}
rect nwell [expr {$z_x - 1.155}] [expr {[ring_edge xzp -1] - 0.18}] [expr {$zd_x + 1.155}] [expr {[ring_edge xzp 1] + 0.18}]
gate_bus xzn [dict get $bus rstt]
gate_bus xzdn [dict get $bus rstd]
gate_bus xzp [dict get $bus rstb]
gate_bus xzdp [dict get $bus rstt_p]
tap $drive_b 17.4 [list [dict get $bus rstb] $z_x]
tap $drive_t 8.6 [list [dict get $bus rstt] $z_x]
tap $drive_t 15.8 [list [dict get $bus rstt_p] $zd_x]
tap $drive_d 8.6 [list [dict get $bus rstd] $zd_x]

# far from xri to the shunt and the gate, s from the gate and its dummy
via2 [sd xzn -1] $far_y
line3 $far_y $ri_x [sd xzp -1]
foreach at [list [sd xzp 1] [sd xzdp -1] [sd xzdp 1]] { via2 $at $s_y }

# amplifier rows about their own axis
set axis [expr {$zd_x + 1.155 + 0.8 + 13.1}]
set bias_y 4.7
set pair_y 12.2
set mirror_y 18.46
set vbn_y 8.3
set s_track 8.9
set vcm_y 9.5
set d1_y 15.5

# bias units: sources to vss, drains to the tail and o straps, gates up to vbn
set k 0
foreach name {xbd1 xa6a xa6b xa0a xa0b xa6c xa6d xbd2} {
    fet $name sky130_fd_pr__nfet_01v8 5 1 top [expr {$axis + ($k - 3.5) * 3.0}] $bias_y
    incr k
}
set tail_low 3.5
set o_y 5.9
foreach name {xa6a xa6b xa0a xa0b xa6c xa6d} {
    source_rail $name -1 $rail
    gate_bus $name $vbn_y
    sdvia [sd $name 1] [expr {[string match xa0* $name] ? $tail_low : $o_y}]
}
foreach name {xbd1 xbd2} { dummy $name $rail }
strap $tail_low [sd xa0a 1] [sd xa0b 1]
strap $vbn_y [lindex [geometry xa6a] 1] [lindex [geometry xa6d] 1]

# input pair: dummy xa1a xa2a xa2b xa1b dummy, the second pair mirrored
set k 0
foreach name {xpd1 xa1a xa2a xa2b xa1b xpd2} {
    fet $name sky130_fd_pr__nfet_01v8_lvt 4 0.5 bottom [expr {$axis + ($k - 2.5) * 2.5}] $pair_y
    incr k
}
set tail_high 11.0
set d1_low 12.2
set d2_low 13.4
foreach {name source drain net} {xa1a -1 1 d1 xa2a -1 1 d2 xa2b 1 -1 d2 xa1b 1 -1 d1} {
    sdvia [sd $name $source] $tail_high
    sdvia [sd $name $drain] [set ${net}_low]
}
foreach {name y} [list xa1a $s_track xa1b $s_track xa2a $vcm_y xa2b $vcm_y] { gate_bus $name $y }
foreach {left right} {xpd1 xa1a xa1a xa2a xa2a xa2b xa2b xa1b xa1b xpd2} { ring_bridge $left $right -1 }
foreach {name row1} {xpd1 xbd1 xpd2 xbd2} {
    dummy $name [expr {[ring_edge $row1 1] - 0.085}]
    mcon [lindex [geometry $name] 1] [expr {[ring_edge $row1 1] - 0.085}]
}
foreach y [list $tail_high $d1_low $d2_low] { strap $y [sd xa1a -1] [sd xa1b 1] }
riser $axis $tail_low $tail_high

# mirror: dummy xa3 xa4 dummy, xa4 mirrored, gates on d1 below
set k 0
foreach name {xmd1 xa3 xa4 xmd2} {
    fet $name sky130_fd_pr__pfet_01v8_lvt 4 1 bottom [expr {$axis + ($k - 1.5) * 3.0}] $mirror_y
    incr k
}
set d1_high 17.5
set d2_high 19.4
source_rail xa3 -1 $vdd_y
source_rail xa4 1 $vdd_y
sdvia [sd xa3 1] $d1_high
sdvia [sd xa4 -1] $d2_high
foreach name {xmd1 xmd2} { dummy $name $vdd_y }
gate_bus xa3 $d1_y
gate_bus xa4 $d1_y
rect nwell [expr {$axis - 6.0 - 0.18}] [expr {[ring_edge xa3 -1] - 0.18}] [expr {$axis + 6.0 + 0.18}] [expr {[ring_edge xa3 1] + 0.18}]
set d1_x [expr {$axis - 2.5}]
set d2_x [expr {$axis + 2.5}]
strap $d1_high $d1_x [sd xa3 1]
strap $d1_y $d1_x [lindex [geometry xa4] 1]
riser $d1_x $d1_low $d1_high
via2 $d1_x $d1_y
riser $d2_x $d2_low $d2_high

# s: the gate's line east, down to the input track and out to its pin
set s_x [expr {[lindex [geometry xpd1] 1] - 2.1}]
rect metal3 [expr {[sd xzp 1] - 0.2}] [expr {$s_y - 0.2}] [expr {$s_x + 0.2}] [expr {$s_y + 0.2}]
riser $s_x $s_track $s_y
strap $s_track $s_x [lindex [geometry xa1b] 1]
set s_pin [expr {$s_x - 1.2}]
via3 $s_pin $s_y
drop $s_pin $s_y 0.4
via3 $s_pin 0.4
pin s metal3 [expr {$s_pin - 0.2}] 0 [expr {$s_pin + 0.2}] 0.8 3

# vbn and vcm from the north edge
set vbn_x [expr {$s_x + 1.0}]
strap $vbn_y $vbn_x [lindex [geometry xa6a] 1]
via2 $vbn_x $vbn_y
rect metal3 [expr {$vbn_x - 0.2}] $vbn_y [expr {$vbn_x + 0.2}] $height
pin vbn metal3 [expr {$vbn_x - 0.2}] [expr {$height - 0.6}] [expr {$vbn_x + 0.2}] $height 6
set vcm_x [expr {[lindex [geometry xpd2] 1] + 1.6}]
strap $vcm_y [lindex [geometry xa2a] 1] $vcm_x
via2 $vcm_x $vcm_y
rect metal3 [expr {$vcm_x - 0.2}] $vcm_y [expr {$vcm_x + 0.2}] $height
pin vcm metal3 [expr {$vcm_x - 0.2}] [expr {$height - 0.6}] [expr {$vcm_x + 0.2}] $height 7
rect metal4 [expr {[sd xhp 1] - 0.2}] [expr {$vcm_run - 0.2}] [expr {$vcm_x + 0.2}] [expr {$vcm_run + 0.2}]
via3 $vcm_x $vcm_run

# second stage
set row_east [expr {[ring_x xbd2 1]}]
set d2_down [expr {$row_east + 0.8}]
set o_x [expr {$d2_down + 0.8}]
set a5_x [expr {$o_x + 0.2 + 0.6 + 1.48}]
set a5_bottom 4.0
set rz_l 11.0
set cm_y_low [expr {11.5 - $rz_l / 2.0 - 0.995}]
fet xa5 sky130_fd_pr__pfet_01v8_lvt 16 1 bottom $a5_x [expr {$a5_bottom + 8.0}]
source_rail xa5 -1 $vdd_y
strip xa5 1 [expr {$cm_y_low - 0.5}]
set gate_y 2.4
gate_bus xa5 $gate_y
strap $d2_high [sd xa4 -1] $d2_down
strap $gate_y $d2_down $a5_x
riser $d2_down $gate_y $d2_high
strap $o_y [sd xa6a 1] [sd xa5 1]
via2 $o_x $o_y
pin o metal3 [expr {$o_x - 0.2}] 0 [expr {$o_x + 0.2}] $o_y 4

# miller capacitor over the zero resistor; d2 reaches its top plate on metal4
set cm_size 18.0
set cm_half [expr {$cm_size / 2.0 + 0.93}]
set cm_x [expr {$a5_x + 1.48 + 0.5 + $cm_half}]
set cm_y 11.5
device sky130_fd_pr__cap_mim_m3_1 xcm $cm_x $cm_y [list w $cm_size l $cm_size]
set width [expr {$cm_x + $cm_half + 0.3}]
stack $d2_down $cm_y
rect metal4 [expr {$d2_down - 0.2}] [expr {$cm_y - 0.2}] [expr {$cm_x - 8.0}] [expr {$cm_y + 0.2}]
set rz_x [expr {$cm_x + 4.3}]
device sky130_fd_pr__res_high_po_1p41 xrz $rz_x $cm_y [list w 1.41 l $rz_l nx 4]
set segment_x [list -2.835 -0.945 0.945 2.835]
set pad_low [expr {$cm_y - $rz_l / 2.0 - 0.995}]
set pad_high [expr {$cm_y + $rz_l / 2.0 + 0.995}]
foreach {a b y} [list 0 1 $pad_high 1 2 $pad_low 2 3 $pad_high] {
    set xa [expr {$rz_x + [lindex $segment_x $a]}]
    set xb [expr {$rz_x + [lindex $segment_x $b]}]
    rect metal1 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]
}
set seg_o [expr {$rz_x + [lindex $segment_x 0]}]
set seg_mz [expr {$rz_x + [lindex $segment_x 3]}]
set low_y [expr {$pad_low - 0.5}]
via1 $seg_o $low_y
strap $low_y [sd xa5 1] $seg_o
via1 $seg_mz $low_y
set mz_x [expr {$cm_x + $cm_half - 1.08}]
strap $low_y $seg_mz $mz_x
via2 $mz_x $low_y
set rz_ring [expr {$cm_y - $rz_l / 2.0 - 2.73 + 0.085}]
mcon $rz_x $rz_ring
rect metal1 [expr {$rz_x - 0.145}] $rail [expr {$rz_x + 0.145}] $rz_ring

# supplies over the whole width
box 0 0 0 0
rect metal1 0 0 $width $rail
rect metal1 0 $vdd_y $width $height
pin vdd metal1 0 $vdd_y $width $height 1
pin vss metal1 0 0 $width $rail 2
puts "size $width x $height"

finish saptca_icmfb
