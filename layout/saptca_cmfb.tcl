# device sizes
set cap_size 6.92
set switch_nw 0.42
set switch_nl 0.15
set switch_pw 0.42
set switch_pl 0.35
set preset_nw 0.42
set preset_nl 0.15
set preset_pw 0.42
set preset_pl 0.35

# floorplan, um, y measured from the symmetry axis
set half 18.0
set cap_x 4.99
set sense_y 5.0
set refresh_y 13.52
set row_n 2.5
set row_p 6.6
set columns {14.0 16.3 18.6 20.9}
set preset_x 23.3
set bus_x {p1 11.0 p2 11.6 p1b 12.2 p2b 12.8}
set vss_x 10.2
set vdd_x [expr {$preset_x + 1.55}]
set vcm_x [expr {$preset_x + 2.35}]
set east [expr {$preset_x + 2.55}]
set strip 0.27
set outp_y 5.0
set vcm_y 4.0
set rpb_y 11.0
set rpt_y 12.5
set stack_y 0.9

drc off
units microns
cellname rename (UNNAMED) saptca_cmfb
load saptca_cmfb

source layout/draw.tcl

# y is measured from the symmetry axis
proc rect {layer x1 y1 x2 y2} {
    set ya [expr {min($y1, $y2) + $::half}]
    set yb [expr {max($y1, $y2) + $::half}]
    box [um [expr {min($x1, $x2)}]] [um $ya] [um [expr {max($x1, $x2)}]] [um $yb]
    paint $layer
}

# generator cell centred on (x, y)
proc device {type name x y params} {
    box 0 0 0 0
    set p [sky130::${type}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    magic::gencell sky130::$type $name {*}$p
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set bounds [select bbox]
    set llx [expr {[lindex $bounds 0] + [lindex $fixed 0] + $x}]
    set lly [expr {[lindex $bounds 1] + [lindex $fixed 1] + $y + $::half}]
    move to [um $llx] [um $lly]
    return $name
}

# pad and ring offsets of a generated switch
proc sd_x {l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_pad {kind w} {
    if {$kind eq "n"} { return [expr {$w / 2.0 + 0.39}] }
    return [expr {$w / 2.0 + 0.435}]
}
proc ring_x {l} { return [expr {$l / 2.0 + 0.8}] }
proc ring_y {kind w} {
    if {$kind eq "n"} { return [expr {$w / 2.0 + 0.87}] }
    return [expr {$w / 2.0 + 0.915}]
}

# guard rings stay apart, since their contacts may not partly overlap between cells, and are joined in li
proc bridge {kind y w xs ls} {
    set outer [ring_y $kind $w]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] la [lrange $ls 0 end-1] lb [lrange $ls 1 end] {
        foreach side {-1 1} {
            rect locali [expr {$xa + [ring_x $la] - 0.17}] [expr {$y + $side * $outer}] [expr {$xb - [ring_x $lb] + 0.17}] [expr {$y + $side * ($outer - 0.17)}]
        }
    }
}

# source and drain pads onto m2 strips
proc sd_vias {kind x y w l} {
    set pad [sd_x $l]
    foreach side {-1 1} {
        set c [expr {$x + $side * $::strip}]
        rect metal1 [expr {$c - 0.13}] [expr {$y - $w / 2.0}] [expr {$c + 0.13}] [expr {$y + $w / 2.0}]
        rect metal1 [expr {$x + $side * ($pad - 0.115)}] [expr {$y - $w / 2.0}] [expr {$x + $side * ($pad + 0.115)}] [expr {$y + $w / 2.0}]
        rect via1 [expr {$c - 0.13}] [expr {$y - 0.13}] [expr {$c + 0.13}] [expr {$y + 0.13}]
    }
}

# gate pad up to its line, the top pad when side is 1
proc gate_jog {kind x y w side} {
    set pad [gate_pad $kind $w]
    set y1 [expr {$y + $side * ($pad - 0.05)}]
    set y2 [expr {$y + $side * ($pad + 0.43)}]
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    return [expr {$y + $side * ($pad + 0.315)}]
}

# the pad left unused is widened to meet the m1 area rule
proc gate_stub {kind x y w side} {
    set pad [gate_pad $kind $w]
    rect metal1 [expr {$x - 0.19}] [expr {$y + $side * ($pad - 0.23)}] [expr {$x + 0.19}] [expr {$y + $side * $pad}]
}

proc gate_line {kind y w side bus x_end} {
    set c [expr {$y + $side * ([gate_pad $kind $w] + 0.315)}]
    rect metal1 [expr {[dict get $::bus_x $bus] - 0.16}] [expr {$c - 0.115}] [expr {$x_end + 0.145}] [expr {$c + 0.115}]
    via1 [dict get $::bus_x $bus] $c
}

# capacitors: refresh, sense, sense, refresh down the west edge
set cap_params [list w $cap_size l $cap_size]
foreach {name y} [list xcrp $refresh_y xcsp $sense_y xcsn [expr {-$sense_y}] xcrn [expr {-$refresh_y}]] {
    device sky130_fd_pr__cap_mim_m3_1 $name $cap_x $y $cap_params
    select cell $name
    sideways
}
set cap_half [expr {$cap_size / 2.0 + 0.93}]
set plate_east [expr {$cap_x + $cap_half}]
set top_east [expr {$cap_x + $cap_size / 2.0 + 0.535}]

# switches, p half above the axis and n half mirrored below
set nfet_size [list w $switch_nw l $switch_nl]
set pfet_size [list w $switch_pw l $switch_pl]
foreach {suffix s} {p 1 n -1} {
    foreach x $columns tag {3 1 2 4} {
        device sky130_fd_pr__nfet_01v8_lvt xs${tag}${suffix} $x [expr {$s * $row_n}] $nfet_size
        device sky130_fd_pr__pfet_01v8_lvt xs${tag}${suffix}p $x [expr {$s * $row_p}] $pfet_size
        sd_vias n $x [expr {$s * $row_n}] $switch_nw $switch_nl
        sd_vias p $x [expr {$s * $row_p}] $switch_pw $switch_pl
    }
}
device sky130_fd_pr__nfet_01v8_lvt xs5 $preset_x $row_n [list w $preset_nw l $preset_nl]
device sky130_fd_pr__pfet_01v8_lvt xs5p $preset_x [expr {-$row_n}] [list w $preset_pw l $preset_pl]
sd_vias n $preset_x $row_n $preset_nw $preset_nl
sd_vias p $preset_x [expr {-$row_n}] $preset_pw $preset_pl

# gates: p1 devices on the outer line of each row, p2 devices on the inner one
lassign $columns x1 x2 x3 x4
foreach s {1 -1} {
    foreach x [list $x2 $x3] {
        gate_jog n $x [expr {$s * $row_n}] $switch_nw $s
        gate_jog p $x [expr {$s * $row_p}] $switch_pw $s
        gate_stub n $x [expr {$s * $row_n}] $switch_nw [expr {-$s}]
        gate_stub p $x [expr {$s * $row_p}] $switch_pw [expr {-$s}]
    }
    foreach x [list $x1 $x4] {
        gate_jog n $x [expr {$s * $row_n}] $switch_nw [expr {-$s}]
        gate_jog p $x [expr {$s * $row_p}] $switch_pw [expr {-$s}]
        gate_stub n $x [expr {$s * $row_n}] $switch_nw $s
        gate_stub p $x [expr {$s * $row_p}] $switch_pw $s
    }
    bridge p [expr {$s * $row_p}] $switch_pw $columns [lrepeat 4 $switch_pl]
    gate_line n [expr {$s * $row_n}] $switch_nw $s p1 $x3
    gate_line p [expr {$s * $row_p}] $switch_pw $s p1b $x3
    gate_line n [expr {$s * $row_n}] $switch_nw [expr {-$s}] p2 $x4
    gate_line p [expr {$s * $row_p}] $switch_pw [expr {-$s}] p2b $x4
}
foreach {bus x} $bus_x {
    rect metal2 [expr {$x - 0.15}] -$half [expr {$x + 0.15}] $half
}

# preset gates out to the east edge
set pre_via [expr {$preset_x + 0.95}]
gate_stub n $preset_x $row_n $preset_nw -1
gate_stub p $preset_x [expr {-$row_n}] $preset_pw 1
bridge n $row_n $switch_nw [concat $columns $preset_x] [concat [lrepeat 4 $switch_nl] $preset_nl]
bridge n [expr {-$row_n}] $switch_nw $columns [lrepeat 4 $switch_nl]
set y [gate_jog n $preset_x $row_n $preset_nw 1]
rect metal1 [expr {$preset_x - 0.145}] [expr {$y - 0.115}] $pre_via [expr {$y + 0.115}]
via1 $pre_via $y
rect metal2 $pre_via [expr {$y - 0.15}] $east [expr {$y + 0.15}]
set pre_y $y
set y [gate_jog p $preset_x [expr {-$row_n}] $preset_pw -1]
rect metal1 [expr {$preset_x - 0.145}] [expr {$y - 0.115}] $pre_via [expr {$y + 0.115}]
via1 $pre_via $y
rect metal2 $pre_via [expr {$y - 0.15}] $east [expr {$y + 0.15}]
set preb_y $y

# source and drain strips
proc strip {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.21}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.21}]
}
foreach s {1 -1} {
    set yn [expr {$s * $row_n}]
    set yp [expr {$s * $row_p}]
    strip [expr {$x1 - $strip}] $yn $yp
    strip [expr {$x1 + $strip}] $yn [expr {$s * $rpb_y}]
    strip [expr {$x2 - $strip}] $yn [expr {$s * $rpb_y}]
    strip [expr {$x2 + $strip}] $yn $yp
    strip [expr {$x3 - $strip}] 0 $yp
    strip [expr {$x3 + $strip}] $yn [expr {$s * $rpt_y}]
    strip [expr {$x4 - $strip}] $yn [expr {$s * $rpt_y}]
    strip [expr {$x4 + $strip}] [expr {$s * ($stack_y - 0.2)}] $yp
}
strip [expr {$preset_x - $strip}] [expr {-$row_n}] $row_n
strip [expr {$preset_x + $strip}] [expr {-$row_n}] $row_n

# outputs and refresh plates
foreach s {1 -1} {
    set y [expr {$s * $outp_y}]
    rect metal3 $plate_east [expr {$y - 0.2}] [expr {$x1 - $strip + 0.2}] [expr {$y + 0.2}]
    via2 [expr {$x1 - $strip}] $y
    set y [expr {$s * $rpb_y}]
    rect metal3 $plate_east [expr {$y - 0.2}] [expr {$x2 - $strip + 0.2}] [expr {$y + 0.2}]
    via2 [expr {$x1 + $strip}] $y
    via2 [expr {$x2 - $strip}] $y
    set y [expr {$s * $rpt_y}]
    rect metal4 [expr {$top_east - 0.5}] [expr {$y - 0.2}] [expr {$x4 - $strip + 0.2}] [expr {$y + 0.2}]
    stack [expr {$x3 + $strip}] $y
    stack [expr {$x4 - $strip}] $y
    set y [expr {$s * $vcm_y}]
    via2 [expr {$x2 + $strip}] $y
    rect metal3 [expr {$x2 + $strip - 0.2}] [expr {$y - 0.2}] [expr {$vcm_x + 0.2}] [expr {$y + 0.2}]
    stack [expr {$x4 + $strip}] [expr {$s * $stack_y}]
    stack [expr {$preset_x + $strip}] [expr {$s * $stack_y}]
}
rect metal3 [expr {$vcm_x - 0.2}] [expr {-$vcm_y - 0.2}] $east [expr {$vcm_y + 0.2}]

# vcmfb and vbn along the axis
set sense_bottom [expr {$sense_y - $cap_size / 2.0 + 0.195}]
rect metal4 [expr {$cap_x - 0.5}] [expr {-$sense_bottom}] [expr {$cap_x + 0.5}] $sense_bottom
rect metal4 0 -0.3 [expr {$preset_x + $strip + 0.2}] 0.3
foreach x [list [expr {$x4 + $strip}] [expr {$preset_x + $strip}]] {
    rect metal4 [expr {$x - 0.2}] [expr {-$stack_y - 0.2}] [expr {$x + 0.2}] [expr {$stack_y + 0.2}]
}
rect metal3 0 -0.15 [expr {$preset_x - $strip + 0.2}] 0.15
via2 [expr {$x3 - $strip}] 0
via2 [expr {$preset_x - $strip}] 0

# supplies: rails, straps and ties to the guard rings
# the straps run the full height so that the p and n halves cross the same wires
set rail [expr {$half - 0.5}]
rect metal1 $vss_x -$rail [expr {$vss_x + 0.4}] [expr {$rail - 0.3}]
set vss_c [expr {$vss_x + 0.2}]
set vdd_c [expr {$vdd_x + 0.2}]
rect metal1 $vdd_x [expr {0.3 - $rail}] [expr {$vdd_x + 0.4}] $rail
foreach s {1 -1} {
    set y [expr {$s * $row_n}]
    rect locali $vss_c [expr {$y - 0.145}] [expr {$x1 - [ring_x $switch_nl] + 0.17}] [expr {$y + 0.145}]
    mcon $vss_c $y
    set y [expr {$s * $row_p}]
    rect locali [expr {$x4 + [ring_x $switch_pl] - 0.17}] [expr {$y - 0.145}] $vdd_c [expr {$y + 0.145}]
    mcon $vdd_c $y
}
rect locali [expr {$preset_x + [ring_x $preset_pl] - 0.17}] [expr {-$row_n - 0.145}] $vdd_c [expr {-$row_n + 0.145}]
mcon $vdd_c [expr {-$row_n}]

# ports
rect metal1 0 $rail $east $half
rect metal1 0 -$half $east -$rail
pin vdd metal1 0 $rail 0.5 $half 1
pin vss metal1 0 -$half 0.5 -$rail 2
pin outp metal3 0 [expr {$sense_y - 0.4}] [expr {$cap_x - $cap_half + 0.1}] [expr {$sense_y + 0.4}] 3
pin outn metal3 0 [expr {-$sense_y - 0.4}] [expr {$cap_x - $cap_half + 0.1}] [expr {-$sense_y + 0.4}] 4
pin vcm metal3 [expr {$east - 0.4}] -0.2 $east 0.2 5
pin vbn metal3 0 -0.15 0.4 0.15 6
pin vcmfb metal4 0 -0.3 0.4 0.3 7
set index 8
foreach bus {p1 p1b p2 p2b} {
    set x [dict get $bus_x $bus]
    pin $bus metal2 [expr {$x - 0.15}] [expr {$half - 0.4}] [expr {$x + 0.15}] $half $index
    incr index
}
pin pre metal2 [expr {$east - 0.4}] [expr {$pre_y - 0.15}] $east [expr {$pre_y + 0.15}] 12
pin preb metal2 [expr {$east - 0.4}] [expr {$preb_y - 0.15}] $east [expr {$preb_y + 0.15}] 13

finish saptca_cmfb
