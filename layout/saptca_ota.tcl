# Rows from the vss rail up: tail d M0a M0b M0b M0a d, input pair d M1 M2 M2 M1 d,
# nmos cascodes d M3 M4 M4 M3 d, pmos cascodes d M5 M6 M6 M5 d and loads
# d M7 M8 M8 M7 d, each in its own ring of taps. The dummies (d) sit on the
# row's own rail, vss or vdd, so every matched unit sees the same neighbours. Sources and drains meet on
# metal2 straps over each row, rows join through metal3 risers placed
# symmetrically about the axis, and gates leave on metal2 tracks.

drc off
cellname rename (UNNAMED) saptca_ota
load saptca_ota
source layout/draw.tcl

# small helpers
proc r5 {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc bx {x1 y1 x2 y2} {
    box [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc pnt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via1 centred on x y (metal1 reaches further east-west, metal2 north-south)
proc v1 {x y} {
    pnt via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    pnt m1   [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    pnt m2   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc v2 {x y} {
    pnt via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    pnt m2   [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    pnt m3   [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
# a tap bar along a centre line (horizontal or vertical), 0.17 um of local
# interconnect over the tap, as the kit's guard rings are drawn
proc tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set c psc; set d psd} else {set c nsc; set d nsd}
    if {$y1 == $y2} {
        pnt li [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y1+0.085}]
        paint $d
        pnt $c [expr {$x1+0.3}] [expr {$y1-0.085}] [expr {$x2-0.3}] [expr {$y1+0.085}]
    } else {
        pnt li [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x1+0.085}] [expr {$y2+0.085}]
        paint $d
        pnt $c [expr {$x1-0.085}] [expr {$y1+0.3}] [expr {$x1+0.085}] [expr {$y2-0.3}]
    }
}

# join the unit's stripes of one parity (0 even, 1 odd) to a metal2 strap at y
proc tie {name parity y} {
    global U
    for {set i $parity} {$i <= $U($name,nf)} {incr i 2} { v1 [sx $name $i] $y }
}
# extend the unit's stripes of one parity in metal1 to y (a rail)
proc stretch {name parity y} {
    global U
    for {set i $parity} {$i <= $U($name,nf)} {incr i 2} {
        set x [sx $name $i]
        if {$y < $U($name,yb)} {
            pnt m1 [expr {$x-0.115}] $y [expr {$x+0.115}] $U($name,yb)
        } else {
            pnt m1 [expr {$x-0.115}] $U($name,yt) [expr {$x+0.115}] $y
        }
    }
}
# join the unit's gate contacts with metal1 and run a metal1 stub to a via on
# the metal2 track centred at ty
proc gate {name ty} {
    global U
    set l $U($name,l)
    set x1 [expr {$U($name,xl) + 0.29 + 0.02}]
    set x2 [expr {$U($name,xr) - 0.29 - 0.02}]
    if {$U($name,pads) eq "top"} {
        set p1 [expr {$U($name,yt) + 0.16}]; set p2 [expr {$U($name,yt) + 0.39}]
    } elseif {$U($name,type) eq "pfet"} {
        set p1 [expr {$U($name,yb) - 0.435}]; set p2 [expr {$U($name,yb) - 0.205}]
    } else {
        set p1 [expr {$U($name,yb) - 0.39}]; set p2 [expr {$U($name,yb) - 0.16}]
    }
    pnt m1 $x1 $p1 $x2 $p2
    set xc [expr {($U($name,xl) + $U($name,xr)) / 2.0}]
    if {$ty > $p2} {
        pnt m1 [expr {$xc-0.15}] $p1 [expr {$xc+0.15}] [expr {$ty+0.13}]
    } else {
        pnt m1 [expr {$xc-0.15}] [expr {$ty-0.13}] [expr {$xc+0.15}] $p2
    }
    v1 $xc $ty
}
# a dummy: every terminal joined in metal1, down or up to a metal1 pad on a tap bar at ty
proc dummy {name ty} {
    global U
    if {$U($name,pads) eq "top"} {
        set y1 $U($name,yb); set y2 [expr {$U($name,yt) + 0.39}]
    } else {
        set y1 [expr {$U($name,yb) - 0.39}]; set y2 $U($name,yt)
    }
    pnt m1 $U($name,xl) $y1 $U($name,xr) $y2
    set xc [expr {($U($name,xl) + $U($name,xr)) / 2.0}]
    if {$ty < $y1} {set a [expr {$ty - 0.2}]; set b $y1} else {set a $y2; set b [expr {$ty + 0.2}]}
    pnt m1 [expr {$xc-0.25}] $a [expr {$xc+0.25}] $b
    pnt mcon [expr {$xc-0.2}] [expr {$ty-0.085}] [expr {$xc+0.2}] [expr {$ty+0.085}]
}
# end dummies of a row from x0 to xe, one finger of the row's width and length
proc ends {name type w l pads x0 xe yb ty} {
    global g
    set ud [uw 1 $l]
    unit ${name}l $type $w $l 1 $pads [expr {$x0 - $g - $ud}] $yb
    unit ${name}r $type $w $l 1 $pads [expr {$xe + $g}] $yb
    dummy ${name}l $ty; dummy ${name}r $ty
}
proc strap {y x1 x2} { pnt m2 $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}] }
proc track {y x1 x2} { pnt m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc riser {x y1 y2} {
    pnt m3 [expr {$x-0.2}] [expr {$y1-0.165}] [expr {$x+0.2}] [expr {$y2+0.165}]
    v2 $x $y1; v2 $x $y2
}
proc pin {name layer x1 y1 x2 y2 idx} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# floor plan
set W  75.2            ;# cell width
set c  [expr {$W/2}]   ;# axis of symmetry
set g  0.5             ;# gap between units' diffusions
set nr [expr {[uw 8 1]*2 + 2.5*$g + [uw 1 1] + 1.0}]   ;# half width of the nmos rings, set by the tail row
set pr [expr {[uw 12 1]*2 + 2.5*$g + [uw 1 1] + 1.0}]  ;# half width of the pmos rings

# y of each row's diffusion (bottom), taps and tracks
set yTail 3.0;   set wTail 5.0
set yIn   30.0;  set wIn   15.0
set yNc   47.4;  set wNc   12.5
set yPc   66.8;  set wPc   15.0
set yLd   85.2;  set wLd   18.75
set tapN {1.0 26.6 46.2 62.4}
set tapP {64.4 82.8 105.15}

# rails
pnt m1 0 0 $W 2.0
pnt m1 0 104.65 $W 106.65
pin vss m1 0 0 $W 2.0 2
pin vdd m1 0 104.65 $W 106.65 1

# taps
foreach y $tapN { tapbar p [expr {$c-$nr}] $y [expr {$c+$nr}] $y }
tapbar p [expr {$c-$nr}] 1.0 [expr {$c-$nr}] 62.4
tapbar p [expr {$c+$nr}] 1.0 [expr {$c+$nr}] 62.4
pnt mcon [expr {$c-$nr+0.4}] 0.915 [expr {$c+$nr-0.4}] 1.085
pnt nwell [expr {$c-$pr-0.6}] 63.8 [expr {$c+$pr+0.6}] 105.75
foreach y $tapP { tapbar n [expr {$c-$pr}] $y [expr {$c+$pr}] $y }
tapbar n [expr {$c-$pr}] 64.4 [expr {$c-$pr}] 105.15
tapbar n [expr {$c+$pr}] 64.4 [expr {$c+$pr}] 105.15
pnt mcon [expr {$c-$pr+0.4}] 105.065 [expr {$c+$pr-0.4}] 105.235

# tail row
# M0a M0b M0b M0a, 4, 12, 12 and 4 fingers, as wide as four units of 8; sources to the
# vss rail, drains (tail) on a strap
set u [uw 8 1]
set ua [uw 4 1]
set ub [uw 12 1]
set x0 [expr {$c - 2*$u - 1.5*$g}]
unit xm0a1 nfet 5 1 4 top $x0 $yTail
unit xm0b1 nfet 5 1 12 top [expr {$x0 + $ua + $g}] $yTail
unit xm0b2 nfet 5 1 12 top [expr {$x0 + $ua + $ub + 2*$g}] $yTail
unit xm0a2 nfet 5 1 4 top [expr {$x0 + $ua + 2*$ub + 3*$g}] $yTail
set xe [expr {$x0 + 4*$u + 3*$g}]
ends xd0 nfet 5 1 top $x0 $xe $yTail 1.0
set sTail [expr {$yTail + $wTail - 1.0}]
strap $sTail $x0 $xe
foreach n {xm0a1 xm0b1 xm0b2 xm0a2} { stretch $n 0 1.0; tie $n 1 $sTail }
set tVbn 24.4; set tVcm 25.4
gate xm0a1 $tVbn; gate xm0a2 $tVbn
gate xm0b1 $tVcm; gate xm0b2 $tVcm
track $tVbn [expr {$x0 + $ua/2 - 0.3}] $W
track $tVcm [expr {$x0 + $ua + $g + $ub/2 - 0.3}] $W
pin vbn m2 [expr {$W-0.5}] [expr {$tVbn-0.2}] $W [expr {$tVbn+0.2}] 7
pin vcmfb m2 [expr {$W-0.5}] [expr {$tVcm-0.2}] $W [expr {$tVcm+0.2}] 8

# input row
# dummy M1 M2 M2 M1 dummy; sources (tail) on the lower strap, drains on the upper two
set u [uw 10 0.5]
set x0 [expr {$c - 2*$u - 1.5*$g}]
unit xm1a nfet 15 0.5 10 bot $x0 $yIn
unit xm2a nfet 15 0.5 10 bot [expr {$x0 + ($u+$g)}] $yIn
unit xm2b nfet 15 0.5 10 bot [expr {$x0 + 2*($u+$g)}] $yIn
unit xm1b nfet 15 0.5 10 bot [expr {$x0 + 3*($u+$g)}] $yIn
set xe [expr {$x0 + 4*$u + 3*$g}]
ends xd1 nfet 15 0.5 bot $x0 $xe $yIn 26.6
set sTi [expr {$yIn + 1.2}]
set sXn [expr {$yIn + $wIn - 2.2}]
set sXp [expr {$yIn + $wIn - 1.0}]
strap $sTi $x0 $xe; strap $sXn $x0 $xe; strap $sXp $x0 $xe
foreach n {xm1a xm2a xm2b xm1b} { tie $n 0 $sTi }
tie xm1a 1 $sXp; tie xm1b 1 $sXp
tie xm2a 1 $sXn; tie xm2b 1 $sXn
set tInp 28.8; set tInn 27.8
gate xm1a $tInp; gate xm1b $tInp
gate xm2a $tInn; gate xm2b $tInn
track $tInp 0 [expr {$x0 + 3.5*$u + 3*$g + 0.3}]
track $tInn 0 [expr {$x0 + 2.5*$u + 2*$g + 0.3}]
pin inp m2 0 [expr {$tInp-0.2}] 0.5 [expr {$tInp+0.2}] 3
pin inn m2 0 [expr {$tInn-0.2}] 0.5 [expr {$tInn+0.2}] 4
riser $c $sTail $sTi

# nmos cascodes
# M3 M4 M4 M3; sources (x) on the odd stripes, drains (outputs) on the even ones
set u [uw 6 1]
set x0 [expr {$c - 2*$u - 1.5*$g}]
unit xm3a nfet 12.5 1 6 top $x0 $yNc
unit xm4a nfet 12.5 1 6 top [expr {$x0 + ($u+$g)}] $yNc
unit xm4b nfet 12.5 1 6 top [expr {$x0 + 2*($u+$g)}] $yNc
unit xm3b nfet 12.5 1 6 top [expr {$x0 + 3*($u+$g)}] $yNc
set xe [expr {$x0 + 4*$u + 3*$g}]
ends xd3 nfet 12.5 1 top $x0 $xe $yNc 46.2
set sCp [expr {$yNc + 0.8}]
set sCn [expr {$yNc + 2.0}]
set sOn [expr {$yNc + $wNc - 2.0}]
set sOp [expr {$yNc + $wNc - 0.8}]
foreach y [list $sCp $sCn $sOn $sOp] { strap $y $x0 $xe }
tie xm3a 1 $sCp; tie xm3b 1 $sCp; tie xm4a 1 $sCn; tie xm4b 1 $sCn
tie xm3a 0 $sOn; tie xm3b 0 $sOn; tie xm4a 0 $sOp; tie xm4b 0 $sOp
set tVbnc 61.2
foreach n {xm3a xm4a xm4b xm3b} { gate $n $tVbnc }
track $tVbnc 0 [expr {$x0 + 3.5*$u + 3*$g + 0.3}]
pin vbnc m2 0 [expr {$tVbnc-0.2}] 0.5 [expr {$tVbnc+0.2}] 9
# x: symmetric risers about the axis
set dX 3.0
riser [expr {$c - $dX}] $sXp $sCp
riser [expr {$c + $dX}] $sXn $sCn

# pmos cascodes
# M5 M6 M6 M5; drains (outputs) on the even stripes, sources (y) on the odd
set u [uw 12 1]
set x0 [expr {$c - 2*$u - 1.5*$g}]
unit xm5a pfet 15 1 12 bot $x0 $yPc
unit xm6a pfet 15 1 12 bot [expr {$x0 + ($u+$g)}] $yPc
unit xm6b pfet 15 1 12 bot [expr {$x0 + 2*($u+$g)}] $yPc
unit xm5b pfet 15 1 12 bot [expr {$x0 + 3*($u+$g)}] $yPc
set xe [expr {$x0 + 4*$u + 3*$g}]
ends xd5 pfet 15 1 bot $x0 $xe $yPc 64.4
set sPn [expr {$yPc + 0.9}]
set sPp [expr {$yPc + 2.1}]
set sYp [expr {$yPc + $wPc - 2.1}]
set sYn [expr {$yPc + $wPc - 0.9}]
strap $sPn $x0 $W; strap $sPp $x0 $W
strap $sYp $x0 $xe; strap $sYn $x0 $xe
tie xm5a 0 $sPn; tie xm5b 0 $sPn; tie xm6a 0 $sPp; tie xm6b 0 $sPp
tie xm5a 1 $sYp; tie xm5b 1 $sYp; tie xm6a 1 $sYn; tie xm6b 1 $sYn
set tVbpc 65.6
foreach n {xm5a xm6a xm6b xm5b} { gate $n $tVbpc }
track $tVbpc 0 [expr {$x0 + 3.5*$u + 3*$g + 0.3}]
pin vbpc m2 0 [expr {$tVbpc-0.2}] 0.5 [expr {$tVbpc+0.2}] 10
pin outn m2 [expr {$W-0.5}] [expr {$sPn-0.3}] $W [expr {$sPn+0.3}] 6
pin outp m2 [expr {$W-0.5}] [expr {$sPp-0.3}] $W [expr {$sPp+0.3}] 5
set dO 6.0
riser [expr {$c - $dO}] $sOn $sPn
riser [expr {$c + $dO}] $sOp $sPp

# pmos loads
# M7 M8 M8 M7; sources to the vdd rail, drains (y) on straps
set u [uw 8 1]
set x0 [expr {$c - 2*$u - 1.5*$g}]
unit xm7a pfet 18.75 1 8 bot $x0 $yLd
unit xm8a pfet 18.75 1 8 bot [expr {$x0 + ($u+$g)}] $yLd
unit xm8b pfet 18.75 1 8 bot [expr {$x0 + 2*($u+$g)}] $yLd
unit xm7b pfet 18.75 1 8 bot [expr {$x0 + 3*($u+$g)}] $yLd
set xe [expr {$x0 + 4*$u + 3*$g}]
ends xd7 pfet 18.75 1 bot $x0 $xe $yLd 105.15
set sLp [expr {$yLd + 0.9}]
set sLn [expr {$yLd + 2.1}]
strap $sLp $x0 $xe; strap $sLn $x0 $xe
foreach n {xm7a xm8a xm8b xm7b} { stretch $n 0 105.25 }
tie xm7a 1 $sLp; tie xm7b 1 $sLp; tie xm8a 1 $sLn; tie xm8b 1 $sLn
set tVbp 84.0
foreach n {xm7a xm8a xm8b xm7b} { gate $n $tVbp }
track $tVbp 0 [expr {$x0 + 3.5*$u + 3*$g + 0.3}]
pin vbp m2 0 [expr {$tVbp-0.2}] 0.5 [expr {$tVbp+0.2}] 11
set dY 9.0
riser [expr {$c - $dY}] $sYp $sLp
riser [expr {$c + $dY}] $sYn $sLn

# write
file mkdir build/gds
gds write build/gds/saptca_ota.gds
quit -noprompt
