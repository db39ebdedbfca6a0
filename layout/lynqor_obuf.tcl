# lynqor_obuf: M1, the O source follower, in its own n-well (its n tap ring on OUT, body = source)
# inside a p tap ring on VSS; its source M2 above it in an n-well on VDD with its n tap ring; a p
# tap ring on VSS around both.
# sizes, as in xschem/lynqor_obuf.dev: mos {L W nf} (W total)
array set size {
  M1 {0.2 266 14}
  M2 {0.5 460 46}
}

source layout/lynqor_lib.tcl
set top lynqor_obuf

begin
sizes

# M1: sources (OUT) on the even columns, drains (VSS) on the odd; OUT strapped near the top, VSS
# near the bottom
set x1 0.0; set y1 0.0
# the well as small as its ring allows: the ring clears the gate rails and their join by 0.14 um
set hx1 [expr {$NF(M1)*[pitch $L(M1)]/2 + 0.145 + 0.95}]
set hy1 [expr {$w(M1)/2 + 0.8}]
mos M1 pfet_01v8 $L(M1) $w(M1) $NF(M1) $x1 $y1 viadrn -30 viasrc +30
set yo [expr {$y1 + $w(M1)/2 - 1.5}]
set yv [expr {$y1 - $w(M1)/2 + 1.5}]
set cols {}; for {set j 0} {$j <= $NF(M1)} {incr j} {lappend cols [expr {$j % 2 ? "VSS" : "OUT"}]}
sd M1 $cols [dict create OUT $yo VSS $yv]
# its own n-well and body ring on OUT; the well's junction to the substrate is printed, not drawn
ring n [expr {$x1-$hx1}] [expr {$y1-$hy1}] [expr {$x1+$hx1}] [expr {$y1+$hy1}]
set ex [expr {$hx1 + 0.205 + 0.18}]; set ey [expr {$hy1 + 0.205 + 0.18}]
rect nwell [expr {$x1-$ex}] [expr {$y1-$ey}] [expr {$x1+$ex}] [expr {$y1+$ey}]
well ob_well [expr {4*$ex*$ey}] [expr {4*($ex+$ey)}]
hw m2 $yo [expr {$x1-$hx1}] [colx M1 0] 0.8
v1 [expr {$x1-$hx1}] $yo
# its guard ring on VSS; the drains out to it on the left
set gx [expr {$ex + 0.6 + 0.205}]; set gy [expr {$ey + 0.6 + 0.205}]
ring p [expr {$x1-$gx}] [expr {$y1-$gy}] [expr {$x1+$gx}] [expr {$y1+$gy}]
hw m2 $yv [expr {$x1-$gx}] [colx M1 1] 0.8
v1 [expr {$x1-$gx}] $yv
# gate ZB: pads of both sides joined on the right, out over the rings on m2
set xzb [expr {$x1 + $gx + 1.0}]
gateout M1 $y1 $xzb ZB

# M2 above, in its n-well on VDD: drains (OUT) on the odd columns, sources (VDD) on the even
set hx2 [expr {$NF(M2)*[pitch $L(M2)]/2 + 0.145 + 1.2}]
set hy2 [expr {$w(M2)/2 + 0.44 + 0.8}]
set y2 [expr {$y1 + $gy + 0.205 + 0.6 + 0.4 + $hy2}]
set x2 $x1
mos M2 pfet_01v8_lvt $L(M2) $w(M2) $NF(M2) $x2 $y2 viadrn -40 viasrc +40
set cols {}; for {set j 0} {$j <= $NF(M2)} {incr j} {lappend cols [expr {$j % 2 ? "OUT" : "VDD"}]}
sd M2 $cols [dict create OUT [expr {$y2-3.0}] VDD [expr {$y2+3.0}]]
ring n [expr {$x2-$hx2}] [expr {$y2-$hy2}] [expr {$x2+$hx2}] [expr {$y2+$hy2}]
rect nwell [expr {$x2-$hx2-0.4}] [expr {$y2-$hy2-0.4}] [expr {$x2+$hx2+0.4}] [expr {$y2+$hy2+0.4}]
hw m2 [expr {$y2+3.0}] [colx M2 $NF(M2)] [expr {$x2+$hx2}] 0.8
v1 [expr {$x2+$hx2}] [expr {$y2+3.0}]
pin VDD m1 [expr {$x2-$hx2+0.15}] $y2
grail M2 b
pin PB m1 [fgx M2 0] [pady M2 b]
# OUT: M2's drains down to M1's sources on m3
set xo [colx M1 [expr {2*($NF(M1)/4)}]]
vw m3 $xo $yo [expr {$y2-3.0}]
v2 $xo $yo; v2 $xo [expr {$y2-3.0}]
pin OUT m3 $xo [expr {$y1+$hy1+0.6}]

# substrate guard ring on VSS around both
set xr1 [expr {min($x1-$gx, $x2-$hx2-0.4) - 1.0}]
set xr2 [expr {max($xzb+0.5, $x2+$hx2+0.4) + 1.0}]
set yr1 [expr {$y1 - $gy - 1.0}]
set yr2 [expr {$y2 + $hy2 + 0.4 + 1.0}]
ring p $xr1 $yr1 $xr2 $yr2
# M1's guard ring joined to it by metal below and on both sides
vw m1 $x1 $yr1 [expr {$y1-$gy}] 0.6
hw m1 $yv $xr1 [expr {$x1-$gx}] 0.6
hw m1 $y1 [expr {$x1+$gx}] [expr {$xzb-0.5}] 0.6
pin VSS m1 [expr {$xr1+0.15}] [expr {($yr1+$yr2)/2}]

finish
puts "lynqor_obuf: [f [expr {$xr2-$xr1+0.41}]] x [f [expr {$yr2-$yr1+0.41}]] um"
