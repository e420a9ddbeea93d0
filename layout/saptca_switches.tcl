# The matched gates sit in one row of columns about the cell's axis, each an NMOS below
# its PMOS: outp preset, inp reset, output short (on the axis), inn reset, outn preset.
# The exn driver fills the west flank and the phase buffers the east flank. Gate buses
# run on metal2 in a channel below the NMOS row and one above the PMOS row, source and
# drain nets on metal3 across the columns, and metal4 drops reach the south pins.

source layout/draw.tcl
source layout/fets.tcl

drc off
cellname rename (UNNAMED) saptca_switches
load saptca_switches

# floor plan, um
set width 70.0
set height 24.0
set axis [expr {$width / 2.0}]
set pitch 2.35
set rail 1.0
set n_bottom 5.8
set p_bottom 9.37
set tg_p_bottom 10.7
set link_y 7.9
set tap_y 9.6
set bus {rstt2 3.8 pre 4.4 rstt 5.0 preb 21.2 rstb 21.8 rstb2 22.4 xfert 21.2 xfer 21.8}
set run {vicm 1.5 inn 2.2 inp 2.9}
set net_y {vcm 12.0 vicm 13.0 out 14.0 in 15.0 exn 17.2}

# via2 with a metal3 landing only as wide as the enclosure rule, for the short's two nets
proc via2_narrow {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

# ring tied to a rail by its own metal1 line
proc ring_rail {name side rail_y} {
    set x [expr {[ring_x $name -1] + 0.085}]
    set direction [expr {$rail_y > [lindex [geometry $name] 2] ? 1 : -1}]
    set y [expr {[ring_edge $name $direction] - $direction * 0.085}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $rail_y
}



# a metal4 drop to a metal3 pin on the south edge
proc south_pin {name x y index} {
    drop $x $y 0.4
    via3 $x 0.4
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8 $index
}

# rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
set vdd_y [expr {$height - $rail}]

# matched gates
# column: name, x, west net, east net, n bus, p bus
set col1 [expr {$axis - 2 * $pitch}]
set col2 [expr {$axis - $pitch}]
set col4 [expr {$axis + $pitch}]
set col5 [expr {$axis + 2 * $pitch}]
set col_exn [expr {$col1 - $pitch - 2.0}]
set columns [list \
    xsex $col_exn exn vcm rstt2 rstb2 \
    xspp $col1 vcm outp pre preb \
    xsip $col2 inp vicm rstt rstb \
    xssh $axis outp outn rstt2 rstb2 \
    xsin $col4 vicm inn rstt rstb \
    xspn $col5 outn vcm pre preb]
set tg_n_y [expr {$n_bottom + 1.5}]
set tg_p_y [expr {$tg_p_bottom + 4.5}]
foreach {name x west east n_bus p_bus} $columns {
    fet ${name}n sky130_fd_pr__nfet_01v8_lvt 3 0.15 bottom $x $tg_n_y
    fet ${name}p sky130_fd_pr__pfet_01v8_lvt 9 0.35 top $x $tg_p_y
    foreach side {-1 1} {
        strip ${name}n $side $tg_n_y
        strip ${name}p $side $tg_n_y
        set sd_x($name,$side) [sd ${name}p $side]
    }
    gate_bus ${name}n [dict get $bus $n_bus]
    gate_bus ${name}p [dict get $bus $p_bus]
    ring_rail ${name}n -1 $rail
    ring_rail ${name}p -1 $vdd_y
}
set nwell_y1 [expr {[ring_edge xspnp -1] - 0.18}]
set nwell_y2 [expr {[ring_edge xspnp 1] + 0.18}]
rect nwell [expr {$col1 - 1.155}] $nwell_y1 [expr {$col5 + 1.155}] $nwell_y2

# source and drain nets across the columns
proc net_line {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}
set y [dict get $net_y vcm]
set vcm_x [expr {$col5 + 1.2}]
net_line $y $sd_x(xsex,1) $vcm_x
foreach at [list $sd_x(xsex,1) $sd_x(xspp,-1) $sd_x(xspn,1)] { via2 $at $y }
set y [dict get $net_y vicm]
net_line $y $sd_x(xsip,1) $sd_x(xsin,-1)
via2 $sd_x(xsip,1) $y
via2 $sd_x(xsin,-1) $y
set y [dict get $net_y out]
rect metal3 [expr {$sd_x(xspp,1) - 0.2}] [expr {$y - 0.2}] [expr {$sd_x(xssh,-1) + 0.17}] [expr {$y + 0.2}]
rect metal3 [expr {$sd_x(xssh,1) - 0.17}] [expr {$y - 0.2}] [expr {$sd_x(xspn,-1) + 0.2}] [expr {$y + 0.2}]
via2 $sd_x(xspp,1) $y
via2_narrow $sd_x(xssh,-1) $y
via2_narrow $sd_x(xssh,1) $y
via2 $sd_x(xspn,-1) $y

# pins of the matched gates, drops placed symmetrically about the axis
set y [dict get $net_y in]
stack $sd_x(xsip,-1) $y
stack $sd_x(xsin,1) $y
set inp_x 0.8
set inn_x 1.6
set vicm_x 2.4
foreach {name x top index} [list inp $sd_x(xsip,-1) $y 9 inn $sd_x(xsin,1) $y 10 vicm $axis [dict get $net_y vicm] 13] {
    set run_y [dict get $run $name]
    set pin_x [set ${name}_x]
    drop $x $top $run_y
    via3 $x $top
    via3 $x $run_y
    rect metal3 [expr {$pin_x - 0.2}] [expr {$run_y - 0.2}] [expr {$x + 0.2}] [expr {$run_y + 0.2}]
    pin $name metal3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] $run_y $index
}
set y [dict get $net_y out]
via3 [expr {$col2 + 0.9}] $y
via3 [expr {$col4 - 0.9}] $y
south_pin outp [expr {$col2 + 0.9}] $y 11
south_pin outn [expr {$col4 - 0.9}] $y 12
set y [dict get $net_y vcm]
via3 $vcm_x $y
south_pin vcm $vcm_x $y 14

# exn driver, west flank: resistor, first finger, its enable, three pull-down fingers,
# xfer buffers
set rex_x [expr {$col_exn - 1.155 - 0.6 - 2.075}]
set rex_y 12.5
device sky130_fd_pr__res_high_po_2p85 xrex $rex_x $rex_y {w 2.85 l 7.34}
set fingers {xdex0 8 xdexr 10 xdex3 10 xdex2 10 xdex1 10}
set x [expr {$rex_x - 2.075 - 0.4 - 0.875}]
foreach {name w} $fingers {
    fet $name sky130_fd_pr__nfet_01v8 $w 0.15 top $x [expr {$n_bottom + $w / 2.0}]
    set finger_x($name) $x
    set x [expr {$x - 2.15}]
    if {$name eq "xdexr"} {
        source_rail $name -1 $rail
        continue
    }
    if {$name ne "xdex0"} { source_rail $name -1 $rail }
    foreach strap_y {7.0 12.0} {
        if {$strap_y < [diff_edge $name 1] - 0.2} { sdvia [sd $name 1] $strap_y }
    }
}
set rex_bottom [expr {$rex_y - 4.6}]
set rex_top [expr {$rex_y + 4.7}]
rect metal2 [expr {[sd xdex1 1] - 0.13}] 6.85 [expr {$rex_x + 0.13}] 7.15
rect metal2 [expr {[sd xdex1 1] - 0.13}] 11.85 [expr {[sd xdex0 1] + 0.13}] 12.15
via1 $rex_x 7.0
mcon $rex_x [expr {$rex_y - 6.4 + 0.085}]
rect metal1 [expr {$rex_x - 0.145}] $rail [expr {$rex_x + 0.145}] [expr {$rex_y - 6.4 + 0.085}]

# the first finger's source to its enable's drain, on metal2 between the exd straps
foreach y {9.0 10.2} {
    sdvia [sd xdex0 -1] $y
    sdvia [sd xdexr 1] $y
    rect metal2 [expr {[sd xdexr 1] - 0.13}] [expr {$y - 0.15}] [expr {[sd xdex0 -1] + 0.13}] [expr {$y + 0.15}]
}

# exn from the resistor's top to the reset gate and down to its pin
set y [dict get $net_y exn]
via1 $rex_x $y
via2 $rex_x $y
rect metal3 [expr {$rex_x - 0.2}] [expr {$y - 0.2}] [expr {$sd_x(xsex,-1) + 0.2}] [expr {$y + 0.2}]
via2 $sd_x(xsex,-1) $y
set exn_x [expr {$rex_x + 1.6}]
via3 $exn_x $y
south_pin exn $exn_x $y 15

# xfer buffers, then the pull-down gates on metal2 above
set x [expr {$finger_x(xdex1) - 0.875 - 0.6 - 1.055}]
set xfer_b [inverter xb12 sky130_fd_pr__nfet_01v8 0.5 sky130_fd_pr__pfet_01v8 8 0.15 $x]
set xfer_a [inverter xb11 sky130_fd_pr__nfet_01v8_lvt 1 sky130_fd_pr__pfet_01v8 0.42 0.15 [expr {$x - 2.15}]]
link $xfer_a $xfer_b
rect nwell [expr {$x - 2.15 - 1.055}] 8.27 [expr {$x + 1.055}] [expr {[ring_edge xb12p 1] + 0.18}]
set xfert_y [dict get $bus xfert]
set out_x [lindex $xfer_b 1]
stack $out_x $::tap_y
drop $out_x $::tap_y $xfert_y
stack $out_x $xfert_y
rect metal2 [expr {$out_x - 0.14}] [expr {$xfert_y - 0.15}] $finger_x(xdex3) [expr {$xfert_y + 0.15}]
foreach name {xdex1 xdex2 xdex3} { gate_bus $name $xfert_y }
set in_x [lindex $xfer_a 0]
rect metal3 [expr {$in_x - 0.2}] $link_y [expr {$in_x + 0.2}] $height
pin xfer metal3 [expr {$in_x - 0.2}] [expr {$height - 0.6}] [expr {$in_x + 0.2}] $height 6

# the enable's gate up to the ready pin on the north edge
set ready_y 19.8
set ready_x $finger_x(xdexr)
gate_bus xdexr $ready_y
via2 $ready_x $ready_y
rect metal3 [expr {$ready_x - 0.2}] [expr {$ready_y - 0.2}] [expr {$ready_x + 0.2}] $height
pin ready metal3 [expr {$ready_x - 0.2}] [expr {$height - 0.6}] [expr {$ready_x + 0.2}] $height 8

# phase buffers, east flank: the reset chain, ph1, ph2, preset
set x [expr {$col5 + $pitch + 2.0}]
set chain {
    xb7 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb8 sky130_fd_pr__nfet_01v8 0.65 sky130_fd_pr__pfet_01v8 1.3 0.15
    xd1 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.5
    xd2 sky130_fd_pr__nfet_01v8 0.42 sky130_fd_pr__pfet_01v8 0.84 0.5
    xb9 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb10 sky130_fd_pr__nfet_01v8 0.65 sky130_fd_pr__pfet_01v8 1.3 0.15
    xb1 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb2 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb3 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb4 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb5 sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8 2 0.15
    xb6 sky130_fd_pr__nfet_01v8 0.65 sky130_fd_pr__pfet_01v8 1.3 0.15
}
set x [expr {$x - 0.875}]
set previous 0
foreach {name model_n wn model_p wp l} $chain {
    set half [expr {$l / 2.0 + 0.8}]
    set x [expr {$x + $previous + 0.4 + $half}]
    set ends($name) [inverter $name $model_n $wn $model_p $wp $l $x]
    set previous $half
}
set east_edge [expr {$x + $previous}]
puts "east edge $east_edge of $width"
rect nwell [expr {[lindex $ends(xb7) 0] - 0.6}] 8.27 [expr {$east_edge + 0.18}] [expr {[ring_edge xb7p 1] + 0.18}]
foreach {from to} {xb7 xb8 xb8 xd1 xd1 xd2 xd2 xb9 xb9 xb10 xb1 xb2 xb3 xb4 xb5 xb6} {
    link $ends($from) $ends($to)
}

# buffer outputs down to the nmos buses or up to the pmos buses
foreach {name net} {xb7 rstb xb8 rstt xb9 rstb2 xb10 rstt2 xb5 preb xb6 pre} {
    set out_x [lindex $ends($name) 1]
    set y [dict get $bus $net]
    stack $out_x $tap_y
    drop $out_x $tap_y $y
    stack $out_x $y
    set west [dict get [list rstb $col2 rstt $col2 rstb2 $col_exn rstt2 $col_exn preb $col1 pre $col1] $net]
    rect metal2 [expr {$west - 0.14}] [expr {$y - 0.15}] [expr {$out_x + 0.14}] [expr {$y + 0.15}]
}

# buffered phases to the south edge
set index 16
foreach {name net} {xb2 p1 xb1 p1b xb4 p2 xb3 p2b xb6 pre xb5 preb} {
    set out_x [lindex $ends($name) 1]
    if {[lsearch {pre preb} $net] < 0} { stack $out_x $tap_y }
    south_pin $net $out_x $tap_y $index
    incr index
}

# phase inputs from the north edge
foreach {name net index} {xb1 ph1 3 xb3 ph2 4 xb7 rst 5 xb5 preset 7} {
    set in_x [lindex $ends($name) 0]
    rect metal3 [expr {$in_x - 0.2}] $link_y [expr {$in_x + 0.2}] $height
    pin $net metal3 [expr {$in_x - 0.2}] [expr {$height - 0.6}] [expr {$in_x + 0.2}] $height $index
}

# ph2 across the cell on metal2 to the first finger's gate, under the top gate buses
set ph2_y 20.6
set ph2_x [lindex $ends(xb3) 0]
via2 $ph2_x $ph2_y
rect metal2 [expr {$finger_x(xdex0) - 0.13}] [expr {$ph2_y - 0.15}] [expr {$ph2_x + 0.14}] [expr {$ph2_y + 0.15}]
gate_bus xdex0 $ph2_y

# supplies
pin vdd metal1 0 $vdd_y $width $height 1
pin vss metal1 0 0 $width $rail 2

finish saptca_switches
