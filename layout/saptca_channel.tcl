# The capacitor leaf sits at the south-west with the core east of it, so that the inputs
# cross the gap between them as two straight, equal metal2 lines. The switches, the input
# common-mode feedback amplifier and the bias stand above the capacitor leaf in that
# order, each facing its channel with its pins. The outputs and the phases cross over the
# OTA on metal4 in one bundle, clear of its input rows, and the bias lines come down the
# gap to the OTA's west pins. The output loads stand above the core, and their joins come
# down its east side to the outputs. Only the joins between the leaves are drawn here.

drc off
gds readonly true
foreach leaf {saptca_core saptca_caps saptca_switches saptca_icmfb saptca_bias saptca_loads} {
    gds read build/gds/$leaf.gds
}
cellname rename (UNNAMED) saptca_channel
load saptca_channel

source layout/draw.tcl

proc h {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc v {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# floor plan
set caps_x 4.0
set core_x 144.23
set switch_x 4.3
set switch_y 69.0
set caps_w 128.93
set amp_w 105.55
set amp_x [expr {$caps_x + $caps_w - $amp_w}]
set amp_y 100.4
set bias_x 4.0
set bias_y 129.8
set east [expr {$core_x + 112.0}]
set loads_x $core_x
set loads_y $bias_y
place saptca_caps $caps_x 0
place saptca_core $core_x 0
place saptca_switches $switch_x $switch_y
place saptca_icmfb $amp_x $amp_y
place saptca_bias $bias_x $bias_y
place saptca_loads $loads_x $loads_y

# leaf pins in channel coordinates
set caps_top 58.22
set caps_east [expr {$caps_x + $caps_w}]
foreach {name x} {exn 9.42 outp 45.24 outn 48.06 o 91.76 s 111.0 inp 1.1 inn 1.9} {
    set caps($name) [expr {$caps_x + $x}]
}
foreach {name x} {inp 0.8 inn 1.6 vicm 2.4 exn 23.72 outp 33.55 outn 36.45 vcm 40.9
                  p1b 58.27 p1 60.42 p2b 62.57 p2 64.72 preb 66.87 pre 69.02
                  xfer 4.915 rst 43.875 ph1 57.475 ph2 61.775 preset 66.075 ready 16.62} {
    set switch($name) [expr {$switch_x + $x}]
}
set switch_top [expr {$switch_y + 24.0}]
foreach {name x} {az 18.25 s 58.18 o 81.13 rst 0.8 vbn 60.38 vcm 75.58} {
    set amp($name) [expr {$amp_x + $x}]
}
set amp_top [expr {$amp_y + 23.0}]
foreach {name x} {vbnc 44.0 vicm 56.1 vbp 58.85 vbn 67.815 vbpc 69.25} {
    set bias($name) [expr {$bias_x + $x}]
}
foreach {name x} {outn 75.8 outp 76.6 vbn 78.6 p1 90.2 p2 90.8 p1b 91.4 p2b 92.0} {
    set core($name) [expr {$core_x + $x}]
}
set core_east [expr {$core_x + 105.05}]
set loads_east [expr {$loads_x + 104.46}]
foreach {name y} {outp 35.3 outn 36.3} {
    set loads($name) [expr {$loads_y + $y}]
}

# inputs: straight across the gap, and down to their pins on the south edge
h metal2 28.8 $caps_east [expr {$core_x + 0.5}] 0.4
h metal2 27.8 $caps_east [expr {$core_x + 0.5}] 0.4
foreach {name y x index} {inp 28.8 133.5 3 inn 27.8 134.5 4} {
    via2 $x $y
    v metal3 $x 0 $y 0.4
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6 $index
}

# inputs up the capacitor leaf's west strip to the reset gates
foreach name {inp inn} {
    v metal4 $caps($name) $caps_top [expr {$switch_y - 0.5}] 0.4
    via3 $caps($name) [expr {$switch_y - 0.7}]
    v metal3 $caps($name) [expr {$switch_y - 0.9}] [expr {$switch_y + 0.8}] 0.4
}

# exn
# metal3 stays 1.34 um from the capacitor leaf's north dummy plates, so every via up from
# its metal2 pins stands at least 1.1 um above its edge
v metal2 $caps(exn) [expr {$caps_top - 0.2}] 59.55 0.4
h metal2 59.4 [expr {$caps(exn) - 0.2}] [expr {$switch(exn) + 0.2}] 0.3
via2 $switch(exn) 59.4
v metal3 $switch(exn) 59.4 [expr {$switch_y + 0.8}] 0.4

# outputs: from the capacitor leaf and the switches over the OTA to the core's risers in
# its gap, then on to the east edge
foreach {name y} {outp 60.4 outn 59.6} {
    v metal2 $caps($name) [expr {$caps_top - 0.2}] 59.485 0.4
    via2 $caps($name) 59.3
    v metal3 $caps($name) 59.1 $y 0.4
    via3 $caps($name) $y
    h metal4 $y [expr {$switch($name) - 0.2}] [expr {$core($name) + 0.2}] 0.4
    via3 $switch($name) $y
    v metal3 $switch($name) [expr {$y - 0.2}] [expr {$switch_y + 0.8}] 0.4
    via3 $core($name) $y
}
foreach {name y bottom index} {outn 70.0 67.5 6 outp 70.8 68.7 5} {
    v metal3 $core($name) $bottom [expr {$y + 0.2}] 0.4
    via3 $core($name) $y
    h metal4 $y [expr {$core($name) - 0.2}] $east 0.4
    pin $name metal4 [expr {$east - 0.5}] [expr {$y - 0.2}] $east [expr {$y + 0.2}] $index
}

# outputs from the loads above the core down its east side, clear of the inputs
foreach {name x y} [list outp [expr {$core_east + 1.75}] 70.8 outn [expr {$core_east + 2.75}] 70.0] {
    h metal4 $loads($name) [expr {$loads_east - 0.4}] [expr {$x + 0.2}] 0.4
    via3 $x $loads($name)
    v metal3 $x [expr {$y - 0.2}] [expr {$loads($name) + 0.2}] 0.4
    via3 $x $y
}

# a vss shield between the outputs and the phases, tied to the switches' vss rail
h metal4 61.1 36.0 [expr {$core_x + 74.5}] 0.3
stack 36.3 61.1
via1 36.3 61.1
v metal1 36.3 60.95 [expr {$switch_y + 0.5}] 0.3

# phases and vcm: the CMFB's phases drop to its pins at the top of the CMFB, the preset
# phases and vcm down the core's east side
set pre_x [expr {$core_east + 1.45}]
set preb_x [expr {$core_east + 2.25}]
set vcm_x [expr {$core_east + 3.05}]
foreach {name y end} [list vcm 62.0 $vcm_x p1 63.0 $core(p1) p2 64.0 $core(p2) p1b 65.0 $core(p1b) \
                           p2b 66.0 $core(p2b) pre 67.0 $pre_x preb 68.0 $preb_x] {
    h metal4 $y [expr {$switch($name) - 0.2}] [expr {$end + 0.2}] 0.4
    via3 $switch($name) $y
    v metal3 $switch($name) [expr {$y - 0.2}] [expr {$switch_y + 0.8}] 0.4
}
foreach name {p1 p2 p1b p2b} y {63.0 64.0 65.0 66.0} {
    stack $core($name) $y
    v metal2 $core($name) 43.0 $y 0.28
}
via3 $pre_x 67.0
v metal3 $pre_x 28.615 67.2 0.3
via2 $pre_x 28.815
h metal2 28.815 [expr {$core_east - 0.3}] [expr {$pre_x + 0.14}] 0.3
stack $preb_x 68.0
v metal2 $preb_x 21.94 68.0 0.28
h metal2 21.94 [expr {$core_east - 0.3}] [expr {$preb_x + 0.14}] 0.3
via3 $vcm_x 62.0
v metal3 $vcm_x 25.2 62.2 0.3
h metal3 25.4 [expr {$core_east - 0.3}] $east 0.4
pin vcm metal3 [expr {$east - 0.5}] 25.2 $east 25.6 7

# vicm from the bias down the west strip to the reset gates
set strip_vicm 2.0
via2 $bias(vicm) 125.8
v metal3 $bias(vicm) 125.6 [expr {$bias_y + 0.3}] 0.3
h metal2 125.8 [expr {$strip_vicm - 0.14}] [expr {$bias(vicm) + 0.14}] 0.3
via2 $strip_vicm 125.8
v metal3 $strip_vicm 60.0 126.0 0.3
via2 $strip_vicm 60.2
h metal2 60.2 [expr {$strip_vicm - 0.14}] [expr {$switch(vicm) + 0.14}] 0.3
via2 $switch(vicm) 60.2
v metal3 $switch(vicm) 60.0 [expr {$switch_y + 0.8}] 0.3

# phases and ready from the switches' north edge to the west edge; rst also up the west
# strip to the amplifier
foreach {name y index} {xfer 93.8 11 rst 94.6 10 ph1 95.4 8 ph2 96.2 9 preset 97.0 12 ready 97.8 13} {
    v metal3 $switch($name) [expr {$switch_top - 0.3}] [expr {$y + 0.2}] 0.3
    via2 $switch($name) $y
    h metal2 $y 0 [expr {$switch($name) + 0.14}] 0.4
    pin $name metal2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] $index
}
set strip_rst 1.0
via2 $strip_rst 94.6
v metal3 $strip_rst 94.4 124.4 0.3
via2 $strip_rst 124.2
h metal2 124.2 [expr {$strip_rst - 0.14}] [expr {$amp(rst) + 0.14}] 0.3
via2 $amp(rst) 124.2
v metal3 $amp(rst) [expr {$amp_top - 0.3}] 124.4 0.3

# sense and output of the input common-mode feedback, o also to az. o runs on metal4 and s
# on metal2 well below the amplifier, and where they cross a vss metal3 plate lies between
# them, since any coupling from o to s leaves part of the input common-mode step
# uncorrected
set o_y 98.6
set s_y 94.0
set plate_x1 [expr {$amp(s) - 1.5}]
set plate_x2 [expr {$caps(s) + 1.5}]
set plate_y1 91.6
set plate_y2 99.2
h metal4 $o_y [expr {$amp(az) - 0.2}] [expr {$amp(o) + 0.2}] 0.4
via3 $amp(az) $o_y
v metal3 $amp(az) [expr {$o_y - 0.2}] [expr {$amp_y + 0.6}] 0.3
v metal4 $amp(o) $o_y 100.0 0.4
via3 $amp(o) 99.8
v metal3 $amp(o) 99.6 [expr {$amp_y + 0.6}] 0.3
v metal2 $caps(o) [expr {$caps_top - 0.2}] [expr {$plate_y1 - 0.75}] 0.4
stack $caps(o) [expr {$plate_y1 - 0.75}]
v metal4 $caps(o) [expr {$plate_y1 - 0.75}] $o_y 0.4
v metal2 $caps(s) [expr {$caps_top - 0.2}] [expr {$s_y + 0.2}] 0.4
h metal2 $s_y [expr {$amp(s) - 0.2}] [expr {$caps(s) + 0.2}] 0.4
v metal2 $amp(s) $s_y 99.985 0.4
via2 $amp(s) 99.8
v metal3 $amp(s) 99.6 [expr {$amp_y + 0.6}] 0.3
rect metal3 $plate_x1 $plate_y1 $plate_x2 $plate_y2
h metal2 98.4 0.4 [expr {$amp(s) - 0.8}] 0.3
h metal2 98.4 [expr {$amp(s) + 0.8}] $plate_x2 0.3
foreach x [list [expr {$plate_x1 + 0.3}] [expr {$amp(s) + 1.2}] [expr {$plate_x2 - 0.3}]] {
    via2 $x 98.4
}
via1 0.55 98.4

# vbn from the bias to the amplifier and down the core's gap to its riser
via2 $bias(vbn) 126.6
v metal3 $bias(vbn) 126.4 [expr {$bias_y + 0.3}] 0.3
h metal2 126.6 [expr {$bias(vbn) - 0.14}] [expr {$core(vbn) + 0.14}] 0.3
via2 $amp(vbn) 126.6
v metal3 $amp(vbn) [expr {$amp_top - 0.3}] 126.8 0.3
# in the core's gap vbn steps up to metal4 over the outp join to the CMFB, and back to
# metal3 under the vcmfb join
via2 $core(vbn) 126.6
v metal3 $core(vbn) 34.8 126.8 0.3
via3 $core(vbn) 35.0
v metal4 $core(vbn) 26.8 35.2 0.4
via3 $core(vbn) 27.0
v metal3 $core(vbn) 25.4 27.2 0.3

# vbnc, vbpc and vbp from the bias down the gap to the OTA's west pins, and vcm up the
# gap to the amplifier
foreach {name y x pin_y} {vbnc 127.4 140.0 61.2 vbp 128.2 136.0 84.0 vbpc 129.0 138.0 65.6} {
    via2 $bias($name) $y
    v metal3 $bias($name) [expr {$y - 0.2}] [expr {$bias_y + 0.3}] 0.3
    h metal2 $y [expr {$bias($name) - 0.14}] [expr {$x + 0.14}] 0.3
    via2 $x $y
    v metal3 $x [expr {$pin_y - 0.2}] [expr {$y + 0.2}] 0.3
    via2 $x $pin_y
    h metal2 $pin_y [expr {$x - 0.14}] [expr {$core_x + 0.5}] 0.4
}
set gap_vcm 134.0
via3 $gap_vcm 62.0
v metal3 $gap_vcm 61.8 125.2 0.3
via2 $gap_vcm 125.0
h metal2 125.0 [expr {$amp(vcm) - 0.14}] [expr {$gap_vcm + 0.14}] 0.3
via2 $amp(vcm) 125.0
v metal3 $amp(vcm) [expr {$amp_top - 0.3}] 125.2 0.3

# vss: a trunk up the west edge to every leaf's rail, and one rail along the south edge,
# and the loads' rail continues the bias's
rect metal1 0.2 0 0.9 [expr {$bias_y + 2.0}]
rect metal1 0.2 0 $core_east 1.0
rect metal1 0.2 $switch_y $switch_x [expr {$switch_y + 1.0}]
rect metal1 0.2 $amp_y $amp_x [expr {$amp_y + 1.0}]
rect metal1 0.2 $bias_y $bias_x [expr {$bias_y + 2.0}]
rect metal1 [expr {$bias_x + 125.5}] $loads_y [expr {$loads_x + 0.5}] [expr {$loads_y + 1.0}]
pin vss metal1 0.2 0 $core_east 1.0 2

# vdd: the switches and the amplifier join the core's rail up the gap, and the core and
# the bias join up the east side
set top [expr {$bias_y + 104.0}]
set trunk [expr {$core_east + 4.45}]
rect metal1 142.5 $switch_top 143.5 $amp_top
rect metal1 [expr {$switch_x + 70.0}] [expr {$switch_top - 1.0}] 143.5 $switch_top
rect metal1 [expr {$amp_x + $amp_w - 0.5}] [expr {$amp_top - 1.0}] 143.5 $amp_top
rect metal1 142.5 104.65 $core_x 106.65
rect metal1 $core_east 104.65 [expr {$trunk + 1.0}] 106.65
rect metal1 $trunk 104.65 [expr {$trunk + 1.0}] $top
rect metal1 [expr {$bias_x + 126.0}] [expr {$top - 2.0}] [expr {$trunk + 1.0}] $top
pin vdd metal1 $bias_x [expr {$top - 2.0}] [expr {$trunk + 1.0}] $top 1

puts [format "size: %.2f x %.2f" $east $top]
finish saptca_channel
