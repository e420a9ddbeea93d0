# West to east: the far-end capacitors with xri beside them, the gate drivers, the
# auto-zero gate beside its dummy, then the amplifier's rows (bias units, input pair,
# mirror, each with end dummies), xa5, and the Miller capacitor over the folded zero
# resistor. Row straps are on metal2, risers on metal3, and capacitor plates on metal4.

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
set bus {rstt 4.4 rstd 5.0 rstb 21.0 rstt_p 21.6}
set far_y 6.6
set s_y 13.0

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



# far-end capacitors, flipped so that their bottom-plate contacts face west
set cap_x 5.5
set cap_low 7.0
set cap_high [expr {$cap_low + 8.91 + 1.2}]
foreach {name y} [list xcf2 $cap_low xcf1 $cap_high] {
    device sky130_fd_pr__cap_mim_m3_1 $name $cap_x $y {w 8.51 l 8.51}
    select cell $name
    sideways
    select clear
}
set plate_x [expr {$cap_x - 4.925}]
# the landing stays 1.2 um from the lower plate
rect metal4 [expr {$plate_x - 0.24}] 0.6 [expr {$plate_x + 0.24}] [expr {$cap_high + 4.395}]
via3 $plate_x 0.8
via2 $plate_x 0.8
rect metal3 [expr {$plate_x - 0.2}] 0.475 [expr {$plate_x + 0.2}] 1.125
via1 $plate_x 0.8
set top_x [expr {$cap_x + 1.0}]
rect metal4 [expr {$top_x - 0.5}] $cap_low [expr {$top_x + 0.5}] $cap_high

# xri beside them: az at the bottom, far at the top
set ri_x 12.4
set ri_y 6.0
device sky130_fd_pr__res_high_po_1p41 xri $ri_x $ri_y {w 1.41 l 4.2}
mcon [expr {$ri_x - 1.27}] [expr {$ri_y - 4.745}]
rect metal1 [expr {$ri_x - 1.415}] $rail [expr {$ri_x - 1.125}] [expr {$ri_y - 4.745}]
via1 $ri_x 2.9
via2 $ri_x 2.9
pin az metal3 [expr {$ri_x - 0.2}] 0 [expr {$ri_x + 0.2}] 2.9 5
set y [expr {$ri_y + 3.0}]
via1 $ri_x $y
stack $ri_x $y
rect metal4 [expr {$top_x - 0.5}] [expr {$y - 0.2}] [expr {$ri_x + 0.2}] [expr {$y + 0.2}]
rect metal2 [expr {$ri_x - 0.14}] $far_y [expr {$ri_x + 0.14}] $y
via2 $ri_x $far_y

# gate drivers: rst to rstb, rstt and rstd
set x [expr {$ri_x + 1.355 + 0.6 + 1.055}]
set link_y 10.9
set p_bottom 12.37
set drive_b [inverter xib sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8 8 0.15 $x]
set drive_t [inverter xit sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__pfet_01v8 4 0.15 [expr {$x + 2.15}]]
set drive_d [inverter xid sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.15 [expr {$x + 4.3}]]
link $drive_b $drive_t
link $drive_t $drive_d
rect nwell [expr {$x - 1.055}] [expr {[ring_edge xibp -1] - 0.18}] [expr {$x + 4.3 + 1.055}] [expr {[ring_edge xibp 1] + 0.18}]
set in_x [lindex $drive_b 0]
rect metal3 [expr {$in_x - 0.2}] [lindex $drive_b 2] [expr {$in_x + 0.2}] $height
pin rst metal3 [expr {$in_x - 0.2}] [expr {$height - 0.6}] [expr {$in_x + 0.2}] $height 8

# auto-zero gate and its dummy side by side
set z_x [expr {$x + 4.3 + 1.055 + 1.3 + 1.155}]
set zd_x [expr {$z_x + 2.35}]
fet xzn sky130_fd_pr__nfet_01v8_lvt 3 0.15 bottom $z_x [expr {$n_bottom + 1.5}]
fet xzp sky130_fd_pr__pfet_01v8_lvt 9 0.35 top $z_x 15.2
fet xzdn sky130_fd_pr__nfet_01v8_lvt 1.75 0.15 bottom $zd_x [expr {$n_bottom + 0.875}]
fet xzdp sky130_fd_pr__pfet_01v8_lvt 4.3 0.35 top $zd_x [expr {19.7 - 2.15}]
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

# driver outputs to the gate buses
proc tap {ends tap_y targets} {
    set x [lindex $ends 1]
    stack $x $tap_y
    foreach {y east} $targets {
        drop $x $tap_y $y
        stack $x $y
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$east + 0.14}] [expr {$y + 0.15}]
    }
}
tap $drive_b 15.0 [list [dict get $bus rstb] $z_x]
tap $drive_t 12.0 [list [dict get $bus rstt] $z_x [dict get $bus rstt_p] $zd_x]
tap $drive_d 9.2 [list [dict get $bus rstd] $zd_x]

# far to the gate, s from the gate and its dummy
via2 [sd xzn -1] $far_y
rect metal3 [expr {$ri_x - 0.2}] [expr {$far_y - 0.2}] [expr {[sd xzp -1] + 0.2}] [expr {$far_y + 0.2}]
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
