# Bands from the vss rail up: the vicm and vbn decoupling, the nmos row
# (xcc, xm3r, xm1r xmnc, the 5/1 copies, start-up, xmn1 xmn2), the resistors
# lying east-west, and under one nwell the pmos decoupling, the start-up
# pull-up, the mirror row and the vbp and vbpc replicas. Sources and drains
# meet on metal2, bands join through metal3 risers, and every bias pin leaves
# on metal3 at the south edge.

source layout/draw.tcl

drc off
cellname rename (UNNAMED) saptca_bias
load saptca_bias

# x of a unit's gate's centre
proc gx {name} {
    global U
    return [expr {($U($name,xl) + $U($name,xr)) / 2.0}]
}

# a unit's stripes of one parity (0 even, 1 odd, or a list) onto metal2 at y
proc tie {name parity y} {
    global U
    foreach i [stripes $name $parity] { via1 [sx $name $i] $y }
}
proc stripes {name parity} {
    global U
    if {[llength $parity] > 1} { return $parity }
    set found {}
    for {set i $parity} {$i <= $U($name,nf)} {incr i 2} { lappend found $i }
    return $found
}

# a unit's stripes in metal1 out to y, a tap, a rail or the unit's own gate bar
proc stretch {name parity y} {
    global U
    foreach i [stripes $name $parity] {
        set x [sx $name $i]
        if {$y < $U($name,yb)} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $U($name,yb)
        } else {
            rect metal1 [expr {$x - 0.115}] $U($name,yt) [expr {$x + 0.115}] $y
        }
    }
}

# y span of the metal1 over a unit's gate contacts
proc padspan {name} {
    global U
    if {$U($name,pads) eq "top"} {
        set d [expr {$U($name,type) eq "pfet" ? 0.205 : 0.16}]
        return [list [expr {$U($name,yt) + $d}] [expr {$U($name,yt) + $d + 0.23}]]
    }
    set d [expr {$U($name,type) eq "pfet" ? 0.435 : 0.39}]
    return [list [expr {$U($name,yb) - $d}] [expr {$U($name,yb) - $d + 0.23}]]
}
# the centre line of a gate bar
proc bary {name} {
    lassign [padspan $name] a b
    return [expr {($a + $b) / 2.0}]
}

# one metal1 bar over the gate contacts of the units listed, side by side
proc bar {names} {
    global U
    lassign [padspan [lindex $names 0]] y1 y2
    rect metal1 [expr {$U([lindex $names 0],xl) + 0.31}] $y1 [expr {$U([lindex $names end],xr) - 0.31}] $y2
}

# a metal1 stub from a unit's gate bar at x to a via1 centred on ty
proc stub {name x ty} {
    lassign [padspan $name] y1 y2
    if {$ty > $y2} {
        rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $ty
    } else {
        rect metal1 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y2
    }
    via1 $x $ty
}

# a dummy: every terminal joined in metal1, with a stub to the tap or rail at ty
proc dummy {name ty} {
    global U
    lassign [padspan $name] p1 p2
    set y1 [expr {min($p1, $U($name,yb))}]
    set y2 [expr {max($p2, $U($name,yt))}]
    rect metal1 $U($name,xl) $y1 $U($name,xr) $y2
    set xc [gx $name]
    if {$ty < $y1} {set a [expr {$ty - 0.2}]; set b $y1} else {set a $y2; set b [expr {$ty + 0.2}]}
    rect metal1 [expr {$xc - 0.25}] $a [expr {$xc + 0.25}] $b
}

# a poly resistor lying east-west, lower left corner at x y, nx stripes of length l
proc resistor {name l nx x y} {
    global R
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $l; dict set p nx $nx; dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$p
    select cell $name
    clockwise 90
    move to [um $x] [um $y]
    select clear
    set R($name,west) [expr {$x + 1.08}]
    set R($name,east) [expr {$x + $l + 4.16 - 1.08}]
    for {set j 0} {$j < $nx} {incr j} { set R($name,$j) [expr {$y + 0.705 + $j * 1.89}] }
}
# metal1 over a resistor's end contact, as the generator draws it
proc endpad {name side j} {
    global R
    set x $R($name,$side); set y $R($name,$j)
    return [list [expr {$x - 1.05}] [expr {$y - 0.655}] [expr {$x + 1.05}] [expr {$y + 0.655}]]
}

proc strap {y x1 x2} { rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc track {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc column {x y1 y2} { rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }
# metal3 over the span of the y listed, with a via2 at each y in vias
proc riser {x vias {ends {}}} {
    set all [concat $vias $ends]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
    foreach y $vias { via2 $x $y }
}
proc tapstrip {kind y} {
    global W
    tapbar $kind 0.6 $y [expr {$W - 0.6}] $y
    rect metal1 0.6 [expr {$y - 0.25}] [expr {$W - 0.6}] [expr {$y + 0.25}]
    rect mcon 0.9 [expr {$y - 0.085}] [expr {$W - 0.9}] [expr {$y + 0.085}]
}

# floor plan
set W 126.0
set H 104.0
set g 0.5
set yVssTap 1.0
set yT1 23.55
set yT2 35.65
set yT3 60.3
set yT4 73.2
set yT5 74.8
set yVddTap [expr {$H - 1.0}]
set ynw 74.2

# rails, taps and the edge columns that join them
rect metal1 0 0 $W 2.0
rect metal1 0 [expr {$H - 2.0}] $W $H
pin vss metal1 0 0 $W 2.0 2
pin vdd metal1 0 [expr {$H - 2.0}] $W $H 1
foreach y [list $yVssTap $yT1 $yT2 $yT3 $yT4] { tapstrip p $y }
foreach y [list $yT5 $yVddTap] { tapstrip n $y }
foreach x [list 0.6 [expr {$W - 0.6}]] {
    tapbar p $x $yVssTap $x $yT4
    tapbar n $x $yT5 $x $yVddTap
    rect mcon [expr {$x - 0.085}] [expr {$yVssTap + 0.4}] [expr {$x + 0.085}] [expr {$yT4 - 0.4}]
    rect mcon [expr {$x - 0.085}] [expr {$yT5 + 0.4}] [expr {$x + 0.085}] [expr {$yVddTap - 0.4}]
    rect metal1 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] [expr {$yT4 + 0.3}]
    rect metal1 [expr {$x - 0.4}] [expr {$yT5 - 0.3}] [expr {$x + 0.4}] $H
}
rect nwell 0.2 $ynw [expr {$W - 0.2}] [expr {$H - 0.2}]

# vicm decoupling
unit xci nfet 20 12 10 top 1.405 2.5
stretch xci 0 2.0; stretch xci 1 2.0
bar xci

# vbn decoupling
unit xcn nfet 10 10 10 top 1.405 24.6
stretch xcn 0 $yT1; stretch xcn 1 $yT1
bar xcn

# nmos row, tops aligned so that the gate bars share one height
set yt3 56.7
proc nrow {name w l nf x} {
    global yt3
    unit $name nfet $w $l $nf top $x [expr {$yt3 - $w}]
}
set tA 57.7
set tB 58.5
set tC 59.3

# vbnc: xcc, then xm3r between dummies
nrow xcc 12 10 4 1.405
set x [expr {$U(xcc,xr) + 1.5}]
nrow xd3a 9.375 1 1 $x
nrow xm3r 9.375 1 1 [expr {$U(xd3a,xr) + $g}]
nrow xd3b 9.375 1 1 [expr {$U(xm3r,xr) + $g}]
stretch xcc 0 $yT2; stretch xcc 1 $yT2
bar xcc
bar xm3r
stretch xm3r 1 [lindex [padspan xm3r] 1]
rect metal1 [gx xm3r] [lindex [padspan xm3r] 0] [expr {[sx xm3r 1] + 0.115}] [lindex [padspan xm3r] 1]
stub xcc 42.0 $tA
stub xm3r [gx xm3r] $tA
track $tA 42.0 [gx xm3r]

# vicm replica and the vbp sink's cascode, xm1r xmnc between dummies
nrow xd1a 9.375 0.5 1 [expr {$U(xd3b,xr) + 1.5}]
nrow xm1r 9.375 0.5 6 [expr {$U(xd1a,xr) + $g}]
nrow xmnc 18.75 0.5 1 [expr {$U(xm1r,xr) + $g}]
nrow xd1b 18.75 0.5 1 [expr {$U(xmnc,xr) + $g}]
bar {xm1r xmnc}
stretch xm1r 1 [lindex [padspan xm1r] 1]
set yTail 48.5
strap $yTail $U(xm1r,xl) $U(xm1r,xr)
tie xm1r 0 $yTail

# the 5/1 copies: xmne xm0r xmnd between dummies
nrow xdta 5 1 1 [expr {$U(xd1b,xr) + 1.5}]
nrow xmne 5 1 1 [expr {$U(xdta,xr) + $g}]
nrow xm0r 5 1 1 [expr {$U(xmne,xr) + $g}]
nrow xmnd 5 1 1 [expr {$U(xm0r,xr) + $g}]
nrow xdtb 5 1 1 [expr {$U(xmnd,xr) + $g}]
bar {xmne xm0r xmnd}
stretch xm0r 0 [lindex [padspan xm0r] 1]
foreach name {xmne xm0r xmnd} { stretch $name 1 $yT2 }
set ySink 53.0
via1 [sx xmnc 1] $ySink
via1 [sx xmne 0] $ySink
track $ySink [sx xmnc 1] [sx xmne 0]

# start-up pull-down and injector
nrow xms2 1 1 1 [expr {$U(xdtb,xr) + 1.5}]
nrow xms3 1 1 1 [expr {$U(xms2,xr) + 1.0}]
bar xms2; bar xms3
stretch xms2 0 $yT2; stretch xms3 0 $yT2

# beta multiplier pair xmn1 xmn2 between dummies
nrow xdna 10 1 1 [expr {$U(xms3,xr) + 1.5}]
nrow xmn1 10 1 4 [expr {$U(xdna,xr) + $g}]
nrow xmn2 20 1 16 [expr {$U(xmn1,xr) + $g}]
nrow xdnb 20 1 1 [expr {$U(xmn2,xr) + $g}]
bar {xmn1 xmn2}
stretch xmn1 1 [lindex [padspan xmn1] 1]
stretch xmn1 0 $yT2
set yDegen 38.0
set yPgate 55.9
strap $yDegen $U(xmn2,xl) $U(xmn2,xr)
tie xmn2 0 $yDegen
strap $yPgate [expr {[sx xms3 1] - 0.2}] $U(xmn2,xr)
tie xmn2 1 $yPgate
via1 [sx xms3 1] $yPgate

foreach name {xd3a xd3b xd1a xd1b xdta xdtb xdna xdnb} { dummy $name $yT2 }

# start-up joins: xms2 drain to the injector's gate, vbn to the pull-down's gate
set xStart 77.2
via1 [sx xms2 1] 56.2
column [sx xms2 1] 56.2 $tA
stub xms3 [gx xms3] $tA
track $tA [sx xms2 1] [gx xms3]
stub xms2 [gx xms2] $tC
set xVbn [gx xm0r]
stub xm0r $xVbn $tC
track $tC $xVbn [gx xms2]

# resistors, rows from the south: xr1 and its dummies with xrt beside them,
# the two halves of xrx, xrp
set yR [expr {$yT3 + 1.7}]
resistor xrt 37 1 3.0 [expr {$yR + 1.89 - 0.705}]
resistor xr1 40 3 47.0 [expr {$yR - 0.705}]
resistor xrx 97.4 2 3.0 [expr {$yR + 3 * 1.89 - 0.705}]
resistor xrp 114 1 3.0 [expr {$yR + 5 * 1.89 - 0.705}]

# xr1: dummies on vss at both ends, the west end of xr1 too
rect metal1 {*}[lrange [endpad xr1 west 0] 0 1] {*}[lrange [endpad xr1 west 2] 2 3]
rect metal1 [expr {$R(xr1,west) - 0.25}] $yT3 [expr {$R(xr1,west) + 0.25}] $R(xr1,0)
set xe [expr {$R(xr1,east) + 1.5}]
rect metal1 [expr {$R(xr1,east) + 1.0}] [expr {$R(xr1,0) - 0.3}] [expr {$xe + 0.2}] [expr {$R(xr1,0) + 0.3}]
rect metal1 [expr {$R(xr1,east) + 1.0}] [expr {$R(xr1,2) - 0.3}] [expr {$xe + 0.2}] [expr {$R(xr1,2) + 0.3}]
rect metal1 [expr {$xe - 0.2}] $yT3 [expr {$xe + 0.2}] [expr {$R(xr1,2) + 0.3}]

# xrt and xrx: west ends on vss through the edge column
rect metal1 0.6 [expr {$R(xrt,0) - 0.3}] $R(xrt,west) [expr {$R(xrt,0) + 0.3}]
rect metal1 0.6 [expr {$R(xrx,1) - 0.3}] $R(xrx,west) [expr {$R(xrx,1) + 0.3}]
rect metal1 {*}[lrange [endpad xrx east 0] 0 1] {*}[lrange [endpad xrx east 1] 2 3]

# xrp: west end to the nwell tap (vdd)
via1 $R(xrp,west) $R(xrp,0)
column $R(xrp,west) $R(xrp,0) $yT5
via1 $R(xrp,west) $yT5

# pmos band
set yPt [expr {$H - 2.55}]
proc prow {name w l nf x} {
    global yPt
    unit $name pfet $w $l $nf bot $x [expr {$yPt - $w}]
}

# vbp and vbpc decoupling
unit xcp pfet 12 10 4 top 1.585 [expr {$yT5 + 1.05}]
unit xcpc pfet 12 10 4 bot 1.585 [expr {$yPt - 12}]
stretch xcp 0 $yT5; stretch xcp 1 $yT5
stretch xcpc 0 [expr {$H - 2.0}]; stretch xcpc 1 [expr {$H - 2.0}]
bar xcp; bar xcpc
set tVbp [bary xcp]
set tVbpc [bary xcpc]
via1 20.0 $tVbp
via1 22.0 $tVbpc

# mirror row: d b1 a p1 b2 p2 c b3 d, sources to the vdd rail
set x 46.0
set order {xdma xmpb1 xmpa xmp1 xmpb2 xmp2 xmpc xmpb3 xdmb}
foreach name $order {
    prow $name 16 4 1 $x
    set x [expr {$U($name,xr) + $g}]
}
set mirror [lrange $order 1 end-1]
bar $mirror
foreach name $mirror { stretch $name 0 [expr {$H - 2.0}] }
stretch xmp1 1 [lindex [padspan xmp1] 0]
dummy xdma $yVddTap; dummy xdmb $yVddTap

# vbp and vbpc replicas: d xm7r xm5s xm5r d
prow xd7 18.75 1 1 [expr {$U(xdmb,xr) + 2.0}]
prow xm7r 18.75 1 1 [expr {$U(xd7,xr) + $g}]
prow xm5s 22.5 1 1 [expr {$U(xm7r,xr) + $g}]
prow xm5r 22.5 1 1 [expr {$U(xm5s,xr) + $g}]
prow xd5 22.5 1 1 [expr {$U(xm5r,xr) + $g}]
dummy xd7 $yVddTap; dummy xd5 $yVddTap
stretch xm7r 0 [expr {$H - 2.0}]
bar xm7r
bar {xm5s xm5r}
stretch xm5r 1 [lindex [padspan xm5r] 0]
rect metal1 [gx xm5r] [lindex [padspan xm5r] 0] [expr {[sx xm5r 1] + 0.115}] [lindex [padspan xm5r] 1]
set yCascode 90.0
via1 [sx xm7r 1] $yCascode
via1 [sx xm5s 0] $yCascode
track $yCascode [sx xm7r 1] [sx xm5s 0]

# start-up pull-up, under the mirror row
unit xms1 pfet 0.42 20 1 top 46.0 80.0
stretch xms1 0 $yT5
bar xms1

# mirror drains
set yVicm 91.0
foreach name {xmpb1 xmpb2 xmpb3} { via1 [sx $name 1] $yVicm }
strap $yVicm [expr {[sx xmpb1 1] - 0.2}] [expr {[sx xmpb3 1] + 0.2}]
foreach {name y} {xmpa 93.0 xmp2 94.0 xmpc 95.0} { via1 [sx $name 1] $y }

# vbp and vbpc tracks across the band
track $tVbp 20.0 [sx xm5s 1]
via1 [sx xm5s 1] $tVbp
set xVbpcTap 98.2
track $tVbpc 22.0 $xVbpcTap
via1 [gx xm7r] [bary xm7r]
column [gx xm7r] [bary xm7r] $tVbp
rect metal1 [expr {$xVbpcTap - 0.16}] [expr {[bary xm5r] - 0.16}] [expr {$xVbpcTap + 0.16}] [expr {[bary xm5r] + 0.16}]
via1 $xVbpcTap [bary xm5r]
riser $xVbpcTap [list [bary xm5r] $tVbpc]

# start node and its capacitor from vdd
set yStart 81.0
via1 [sx xms1 1] [expr {$U(xms1,yb) + 0.21}]
track [expr {$U(xms1,yb) + 0.21}] [sx xms1 1] $xStart
device sky130_fd_pr__cap_mim_m3_1 xcs 8.0 $yStart {w 10 l 10}
select cell xcs
sideways
select clear
rect metal4 12.0 [expr {$yStart - 0.3}] [expr {$xStart + 0.2}] [expr {$yStart + 0.3}]
via3 $xStart $yStart
rect metal3 7.7 [expr {$yT5 - 0.2}] 8.3 [expr {$yStart - 4.0}]
via2 8.0 $yT5
via1 8.0 $yT5
riser $xStart [list $tA [expr {$U(xms1,yb) + 0.21}]] $yStart

# vbn into the mirror and the pull-up's gate
set yVbn 82.4
stub xms1 58.0 $yVbn
track $yVbn 58.0 $xVbn
riser [sx xmpa 1] [list $yVbn 93.0]

# risers from the south pins
set xVicm 56.1
set xVbp [sx xmnc 0]
set xVbpc [sx xmnd 0]
set xVbnc 44.0
set xVbnc2 [sx xmpc 1]
foreach {x y} [list $xVicm [bary xci] $xVbn [bary xcn]] {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}
stub xm1r $xVicm $tB
via1 $xVbp 45.0
via1 $xVbpc 54.0
riser $xVicm [list [bary xci] $tB $yVicm] 0.2
riser $xVbn [list [bary xcn] $tC $yVbn] 0.2
riser $xVbp [list 45.0 $tVbp] 0.2
riser $xVbpc [list 54.0 $tVbpc] 0.2
set yLaneVbnc 65.0
riser $xVbnc [list $tA $yLaneVbnc] 0.2
track $yLaneVbnc $xVbnc $xVbnc2
riser $xVbnc2 [list $yLaneVbnc 95.0]

# internal nets across the resistor band
# pair_drain: xm3r source to the west end of xrx
via1 [sx xm3r 0] 50.0
riser [sx xm3r 0] [list 50.0 $R(xrx,0)]
track $R(xrx,0) $R(xrx,west) [sx xm3r 0]
via1 $R(xrx,west) $R(xrx,0)
# tail: xm1r sources to xrt
set xTail 53.6
riser $xTail [list $yTail $R(xrt,0)]
track $R(xrt,0) $R(xrt,east) $xTail
via1 $R(xrt,east) $R(xrt,0)
# degen: xmn2 sources to xr1
set xDegen 93.0
via1 $R(xr1,east) $R(xr1,1)
track $R(xr1,1) $R(xr1,east) $xDegen
riser $xDegen [list $yDegen $R(xr1,1)]
# ngate and pgate up to the mirror
set xNgate [sx xmp2 1]
stub xmn1 84.0 $tB
track $tB 84.0 $xNgate
riser $xNgate [list $tB 94.0]
set xPgate 85.5
rect metal1 [expr {$xPgate - 0.16}] [expr {[bary xmpb3] - 0.16}] [expr {$xPgate + 0.16}] [expr {[bary xmpb3] + 0.16}]
via1 $xPgate [bary xmpb3]
riser $xPgate [list $yPgate [bary xmpb3]]
# load_drain: xm5r source to the east end of xrp
set yLoad 80.0
via1 [sx xm5r 0] $yLoad
riser [sx xm5r 0] [list $R(xrp,0) $yLoad]
track $R(xrp,0) [sx xm5r 0] $R(xrp,east)
via1 $R(xrp,east) $R(xrp,0)

# pins on the south edge
set index 3
foreach {name x} [list vbn $xVbn vbnc $xVbnc vbpc $xVbpc vbp $xVbp vicm $xVicm] {
    pin $name metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6 $index
    incr index
}

finish saptca_bias
