# lynqor_zbuf: M1, the Z source follower, in its isolated p-well on deep n-well (body ring on ZB,
# n-well frame and its tap ring on VDD), as MC's block in layout/lynqor_core.tcl; its sink M2 below
# it in the substrate; a p tap ring on VSS around both.
# sizes, as in xschem/lynqor_zbuf.dev: mos {L W nf} (W total)
array set size {
  M1 {0.15 30 6}
  M2 {0.5 60 20}
}

source layout/lynqor_lib.tcl
set top lynqor_zbuf

begin
sizes

# M1 in its isolated p-well: body ring, then the n-well frame with its tap ring on the deep n-well
set bx 0.0; set by 0.0
lassign [isoring [expr {$NF(M1)*[pitch $L(M1)]/2 + 0.145}] $w(M1)] hx hy
mos M1 nfet_01v8_lvt $L(M1) $w(M1) $NF(M1) $bx $by
# sources (ZB) on the even columns, drains (VDD) on the odd
set cols {}; for {set j 0} {$j <= $NF(M1)} {incr j} {lappend cols [expr {$j % 2 ? "VDD" : "ZB"}]}
sd M1 $cols [dict create ZB [expr {$by-1.2}] VDD [expr {$by+1.2}]]
# body ring tied to ZB on the left
hw m2 [expr {$by-1.2}] [expr {$bx-$hx}] [colx M1 0] 0.8
v1 [expr {$bx-$hx}] [expr {$by-1.2}]
lassign [isowell zb_well $bx $by $hx $hy] dx dy ox oy tr tt
# drains up to the n tap ring on the right (VDD)
hw m2 [expr {$by+1.2}] [colx M1 1] [expr {$bx+$tr}] 0.8
v1 [expr {$bx+$tr}] [expr {$by+1.2}]
pin VDD m1 [expr {$bx-$tr+0.15}] $by
# gate Z: pads of both sides joined on the right, out over the rings on m2
set xz [expr {$bx+$ox+0.8}]
gateout M1 $by $xz Z

# M2 under the block: drains (ZB) on the odd columns, sources (VSS) on the even
set y2 [expr {$by - $oy - 2.0 - $w(M2)/2}]
mos M2 nfet_01v8_lvt $L(M2) $w(M2) $NF(M2) $bx $y2
set cols {}; for {set j 0} {$j <= $NF(M2)} {incr j} {lappend cols [expr {$j % 2 ? "ZB" : "VSS"}]}
sd M2 $cols [dict create ZB [expr {$y2+0.9}] VSS [expr {$y2-0.9}]]
grail M2 b
pin NB m1 [fgx M2 0] [pady M2 b]
# ZB: M2's drains up to M1's sources on m3
set xzb [colx M1 2]
vw m3 $xzb [expr {$y2+0.9}] [expr {$by-1.2}]
v2 $xzb [expr {$y2+0.9}]; v2 $xzb [expr {$by-1.2}]
pin ZB m3 $xzb [expr {($y2+$by)/2}]

# substrate guard ring on VSS; M2's sources out to its left side
set xo1 [expr {min($bx-$ox, [colx M2 0]-0.3) - 1.5}]
set xo2 [expr {max($xz+0.5, [colx M2 $NF(M2)]+0.3) + 1.5}]
set yo1 [expr {[pady M2 b] - 1.5}]
set yo2 [expr {$by + $oy + 1.5}]
ring p $xo1 $yo1 $xo2 $yo2
hw m2 [expr {$y2-0.9}] $xo1 [colx M2 0] 0.8
v1 $xo1 [expr {$y2-0.9}]
pin VSS m1 [expr {$xo1+0.15}] [expr {($yo1+$yo2)/2}]

finish
puts "lynqor_zbuf: [f [expr {$xo2-$xo1+0.41}]] x [f [expr {$yo2-$yo1+0.41}]] um"
