# The OTA sits at the origin and the CMFB to its east, raised so that the two
# vcmfb pins share one height. Only the joins between the two are drawn here.

drc off
gds readonly true
gds read build/gds/saptca_ota.gds
gds read build/gds/saptca_cmfb.gds
cellname rename (UNNAMED) saptca_core
load saptca_core

source layout/draw.tcl

# floor plan
set ota_w 75.2
set ota_h 106.65
set cmfb_w 25.85
set cmfb_x [expr {$ota_w + 4.0}]
set cmfb_y 7.4
set core_w [expr {$cmfb_x + $cmfb_w}]
place saptca_ota 0 0
place saptca_cmfb $cmfb_x $cmfb_y

# leaf pins in core coordinates
set ota_outn 67.7
set ota_outp 68.9
set ota_vbn 24.4
set ota_vcmfb 25.4
set cmfb_outp [expr {$cmfb_y + 23.0}]
set cmfb_outn [expr {$cmfb_y + 13.0}]
set cmfb_axis [expr {$cmfb_y + 18.0}]

# outputs
# nested L's down the gap: outn turns first, so neither crosses the other
set outn_x [expr {$ota_w + 0.6}]
set outp_x [expr {$ota_w + 1.4}]
rect metal2 [expr {$ota_w - 0.5}] [expr {$ota_outn - 0.3}] [expr {$outn_x + 0.2}] [expr {$ota_outn + 0.3}]
via2 $outn_x $ota_outn
rect metal3 [expr {$outn_x - 0.2}] [expr {$cmfb_outn - 0.2}] [expr {$outn_x + 0.2}] $ota_outn
rect metal3 [expr {$outn_x - 0.2}] [expr {$cmfb_outn - 0.2}] [expr {$cmfb_x + 0.7}] [expr {$cmfb_outn + 0.2}]
rect metal2 [expr {$ota_w - 0.5}] [expr {$ota_outp - 0.3}] [expr {$outp_x + 0.2}] [expr {$ota_outp + 0.3}]
via2 $outp_x $ota_outp
rect metal3 [expr {$outp_x - 0.2}] [expr {$cmfb_outp - 0.2}] [expr {$outp_x + 0.2}] $ota_outp
rect metal3 [expr {$outp_x - 0.2}] [expr {$cmfb_outp - 0.2}] [expr {$cmfb_x + 0.7}] [expr {$cmfb_outp + 0.2}]

# vcmfb straight across on metal2, up to metal4 past the outn riser
set stack_x [expr {$ota_w + 2.6}]
rect metal2 [expr {$ota_w - 0.5}] [expr {$ota_vcmfb - 0.2}] [expr {$stack_x + 0.14}] [expr {$ota_vcmfb + 0.2}]
stack $stack_x $ota_vcmfb
rect metal4 [expr {$stack_x - 0.2}] [expr {$cmfb_axis - 0.3}] [expr {$cmfb_x + 0.4}] [expr {$cmfb_axis + 0.3}]

# vbn under vcmfb, on the thin metal3 that the sense capacitors allow
set vbn_x [expr {$ota_w + 3.4}]
rect metal2 [expr {$ota_w - 0.5}] [expr {$ota_vbn - 0.2}] [expr {$vbn_x + 0.14}] [expr {$ota_vbn + 0.2}]
via2 $vbn_x $ota_vbn
rect metal3 [expr {$vbn_x - 0.2}] [expr {$ota_vbn - 0.2}] [expr {$vbn_x + 0.2}] [expr {$cmfb_axis + 0.15}]
rect metal3 [expr {$vbn_x - 0.2}] [expr {$cmfb_axis - 0.15}] [expr {$cmfb_x + 0.4}] [expr {$cmfb_axis + 0.15}]

# supplies: both rails run the core's width, and the CMFB's rails drop or rise to them
rect metal1 0 0 $core_w 2.0
rect metal1 0 [expr {$ota_h - 2.0}] $core_w $ota_h
foreach x [list $cmfb_x [expr {$core_w - 2.0}]] {
    rect metal1 $x 0 [expr {$x + 2.0}] [expr {$cmfb_y + 0.5}]
}
rect metal1 $cmfb_x [expr {$cmfb_y + 35.5}] [expr {$cmfb_x + 2.0}] $ota_h

# ports, on the leaves' own pin metal
pin vdd metal1 0 [expr {$ota_h - 2.0}] $core_w $ota_h 1
pin vss metal1 0 0 $core_w 2.0 2
pin inp metal2 0 28.6 0.5 29.0 3
pin inn metal2 0 27.6 0.5 28.0 4
pin outp metal2 [expr {$ota_w - 0.5}] [expr {$ota_outp - 0.3}] $ota_w [expr {$ota_outp + 0.3}] 5
pin outn metal2 [expr {$ota_w - 0.5}] [expr {$ota_outn - 0.3}] $ota_w [expr {$ota_outn + 0.3}] 6
pin vbn metal2 [expr {$ota_w - 0.5}] [expr {$ota_vbn - 0.2}] $ota_w [expr {$ota_vbn + 0.2}] 7
pin vbnc metal2 0 61.0 0.5 61.4 8
pin vbpc metal2 0 65.4 0.5 65.8 9
pin vbp metal2 0 83.8 0.5 84.2 10
pin vcm metal3 [expr {$core_w - 0.4}] [expr {$cmfb_axis - 0.2}] $core_w [expr {$cmfb_axis + 0.2}] 11
set index 12
foreach {name x} {p1 11.0 p1b 12.2 p2 11.6 p2b 12.8} {
    set x [expr {$cmfb_x + $x}]
    pin $name metal2 [expr {$x - 0.15}] [expr {$cmfb_y + 35.6}] [expr {$x + 0.15}] [expr {$cmfb_y + 36.0}] $index
    incr index
}
pin pre metal2 [expr {$core_w - 0.4}] [expr {$cmfb_y + 21.265}] $core_w [expr {$cmfb_y + 21.565}] 16
pin preb metal2 [expr {$core_w - 0.4}] [expr {$cmfb_y + 14.39}] $core_w [expr {$cmfb_y + 14.69}] 17

# vcmfb is internal, labelled for probing only
rect metal2 [expr {$ota_w - 0.5}] [expr {$ota_vcmfb - 0.2}] $ota_w [expr {$ota_vcmfb + 0.2}]
label vcmfb c metal2

finish saptca_core
