# sizes, as in xschem/lynqor_vref.dev: mos {L W nf} (W total), res {W L segments}, mim {W L}
# MB stands for MRC, MBR and MBD (one strip, four fingers each), MPR for MPRD and MPR, MA for MPA
# with MPD as its first finger; R1 is R1..R4 and R5 is R5..R8 (a segment each), RS's strips are in
# parallel, each of length L. R9 and R11 carry one extra contact head per 70 um of strip, so that
# their ratio, which sets YR, stays as drawn
array set size {
  MB  {2 5.4 4}
  MDY {0.5 30 4}
  MPR {4 160 8}
  MA  {1 144 18}
  M1  {0.5 180 30}
  MR  {0.5 12 2}
  MSF {0.15 10 2}
  MSB {0.5 6 2}
  M2  {0.15 80 16}
  R1  {0.35 184.8 4}
  R5  {0.35 163.88 4}
  R9  {1.41 212 4}
  R11 {1.41 72.6 2}
  RF  {0.35 690 15}
  RPF {0.35 690 15}
  RS  {5.73 0.51 10}
  CU  {30 30}
}

source layout/lynqor_lib.tcl
set top lynqor_vref
set parallel {RS}

begin
sizes
if {$L(M1) != $L(MR) || $w(M1) != $w(MR)} {error "MR must match M1's finger (L and W/nf)"}

# alternating columns: a on even, b on odd
proc alt {nf a b} {
  set c {}; for {set j 0} {$j <= $nf} {incr j} {lappend c [expr {$j % 2 ? $b : $a}]}
  return $c
}
# gate pads of a short-gate strip (contacts alternate) joined on both sides and at x
proc gboth {n x} {
  if {$x < [g $n 0]} {grail $n t $x; grail $n b $x} else {grail $n t "" $x; grail $n b "" $x}
  vw m1 $x [pady $n b] [pady $n t] 0.23
}
# m3 trunk from (x, y1) to (x, y2) with vias at both ends from the levels given (1 = m1, 2 = m2)
proc trunk {x y1 l1 y2 l2} {
  vw m3 $x $y1 $y2 0.4
  stack $x $y1 $l1 3
  stack $x $y2 $l2 3
}
proc rh {n} {expr {[seglen $n] - 0.16 + 4.32}}
# on the 0.01 um grid: pads and vias snap alike
proc q {v} {expr {round($v*100)/100.0}}

# vertical plan
set yL 8.5
set yT1 17.0
set ynw 22.0
set yP 36.0
set ynwT 48.6
set yT2 50.2
set yRb 51.6

# row 1, left: MRC, MBR and MBD in one strip, ABCCBA in pairs of fingers, a dummy at each end
set pB [pitch $L(MB)]
set nBd [expr {3*$NF(MB) + 2}]
set xB0 2.0
mos MB nfet_01v8_lvt $L(MB) $w(MB) $nBd [expr {$xB0 + ($nBd*$pB + 0.29)/2}] $yL
set fB {MRC MBR MBD MBD MBR MRC}
set drain [dict create MRC P MBR pr MBD pdr]
set cB {VSS VSS}
foreach d $fB {lappend cB [dict get $drain $d] VSS}
lappend cB VSS
set vs {}
foreach c $cB {lappend vs [expr {$c eq "VSS" ? "VSS" : "-"}]}
sd MB $vs [dict create VSS [expr {$yL-0.35}]] 0.4
# drains up on m3 to their lines above the strip
set lvB [dict create P [expr {$yL+2.0}] pr [expr {$yL+2.7}] pdr [expr {$yL+3.4}]]
set j 0
foreach c $cB {
  if {$c ne "VSS"} {
    set x [colx MB $j]
    stack $x [expr {$yL+0.35}] 1 3
    vw m3 $x [expr {$yL+0.35}] [dict get $lvB $c]
    v2 $x [dict get $lvB $c]
    lappend xs($c) $x
  }
  incr j
}
foreach c {P pr pdr} {hw m2 [dict get $lvB $c] [expr {[lindex $xs($c) 0]-0.25}] [expr {[lindex $xs($c) end]+0.25}] 0.4}
# NB on the active fingers' top pads; the dummies' bottom pads to the ring
set act {}; for {set k 1} {$k < $nBd-1} {incr k} {lappend act $k}
gvia MB t $act
foreach k [list 0 [expr {$nBd-1}]] {vw m1 [fgx MB $k] [pady MB b] 0 0.3}
hw m2 [expr {$yL-0.35}] 0 [colx MB 0] 0.4
v1 0 [expr {$yL-0.35}]

# MDY: diode, drains yd
set xDY [expr {$xB0 + [span MB] + 1.2 + [span MB]*0 + ($NF(MDY)*[pitch $L(MDY)] + 0.29)/2}]
mos MDY nfet_01v8_lvt $L(MDY) $w(MDY) $NF(MDY) $xDY $yL
sd MDY [alt $NF(MDY) VSS yd] [dict create VSS [expr {$yL-2.0}] yd [expr {$yL+2.0}]]
grail MDY t
hw m2 [expr {$yL-2.0}] [colx MDY 0] [colx MDY $NF(MDY)] 0.8
set x [colx MDY 2]; v2 $x [expr {$yL-2.0}]; vw m3 $x [expr {$yL-2.0}] 0 0.6; stack $x 0 1 3 h
vw m2 [colx MDY 1] [expr {$yL+2.0}] [pady MDY t] 0.3
v1 [colx MDY 1] [pady MDY t] h

# M1 and MR in their isolated p-well on deep n-well, body on YR (as MC in lynqor_core)
set p1 [pitch $L(M1)]
set wM1 [expr {$NF(M1)*$p1 + 0.29}]
set wMR [expr {$NF(MR)*$p1 + 0.29}]
set hxs [expr {($wM1 + 1.5 + $wMR)/2}]
lassign [isoring $hxs $w(M1)] hx hy
set ox [expr {[isodnw $hx]+0.4}]
set bx [expr {[colx MDY $NF(MDY)] + 1.5 + $ox}]
set by $yL
set xMR [expr {$bx - $hxs + $wMR/2}]
set xM1 [expr {$bx + $hxs - $wM1/2}]
mos MR nfet_01v8_lvt $L(MR) $w(MR) $NF(MR) $xMR $by
mos M1 nfet_01v8_lvt $L(M1) $w(M1) $NF(M1) $xM1 $by
set yYR [expr {$by-1.5}]
set yA1 [expr {$by+1.5}]
sd M1 [alt $NF(M1) YR A] [dict create YR $yYR A $yA1] 1.0
grail M1 t
# MR: source P on both sides, drain VGR in the middle, gate to drain on the bottom pads
sd MR {P VGR P} [dict create P $yA1 VGR $yYR]
grail MR b
vw m1 [colx MR 1] [pady MR b] [expr {$by-2.0}] 0.26
lassign [isowell yr_well $bx $by $hx $hy] dx dy ox oy tr tt

# the return: M2, MSF and MSB right of the well, then RS under C2
set xRt [expr {$bx + $ox + 1.2}]
set p2 [pitch $L(M2)]
set xM2 [expr {$xRt + 0.8 + ($NF(M2)*$p2 + 0.29)/2}]
mos M2 nfet_01v8_lvt $L(M2) $w(M2) $NF(M2) $xM2 $yL
set yV2 [expr {$yL+1.5}]
sd M2 [alt $NF(M2) VSS YR] [dict create VSS $yV2 YR $yYR] 1.0
set xgB [expr {[colx M2 $NF(M2)] + 0.5}]
gboth M2 $xgB
set xSF [expr {$xgB + 0.6 + ($NF(MSF)*[pitch $L(MSF)] + 0.29)/2}]
mos MSF nfet_01v8_lvt $L(MSF) $w(MSF) $NF(MSF) $xSF $yL
set xgA [expr {[colx MSF $NF(MSF)] + 0.5}]
gboth MSF $xgA
set xSB [expr {$xgA + 0.6 + ($NF(MSB)*[pitch $L(MSB)] + 0.29)/2}]
mos MSB nfet_01v8_lvt $L(MSB) $w(MSB) $NF(MSB) $xSB $yL
grail MSB t
# B: MSF's sources, MSB's drain, M2's gate
set yB [expr {$yL-1.2}]
sd MSF {B VDD B} [dict create B $yB VDD [expr {$yL+1.2}]]
sd MSB {VSS B VSS} [dict create B $yB VSS [expr {$yL+1.2}]] 0.4
hw m2 $yB [colx MSF 0] [colx MSB 1] 0.4
hw m2 $yB $xgB [colx MSF 0] 0.4
v1 $xgB $yB
# MSB's sources down to the ring
set x [expr {[colx MSB 2] + 0.9}]
hw m2 [expr {$yL+1.2}] [colx MSB 0] $x 0.4
v1 $x [expr {$yL+1.2}]; vw m1 $x [expr {$yL+1.2}] 0 0.4
# YR: M1's sources, the well's ring and M2's drains on one wide m2 strap, on to RS on m3 over MSF
# and MSB
set xRS [expr {[colx MSB 2] + 2.5 + $RW(RS)/2}]
res RS $RW(RS) $RL(RS) $RN(RS) $xRS [expr {$yYR + 1.25}] b
set xRSe [expr {$xRS + ($RN(RS)-1)*[g RS 3]}]
set xY2 [colx M2 $NF(M2)]
hw m2 $yYR [colx M1 0] [expr {$xY2+0.13}] 1.0
v1 [expr {$bx+$hx}] $yYR
v2 $xY2 $yYR
hw m3 $yYR $xY2 $xRSe 1.0
for {set k 0} {$k < $RN(RS)} {incr k} {stack [expr {$xRS + $k*[g RS 3]}] [lindex [t1 RS] 1] 1 3 h}
pin YR m2 [expr {$bx+$hx}] $yYR
# M2's sources to the ring below on m3
foreach j {2 8} {
  set x [colx M2 $j]
  v2 $x $yV2; vw m3 $x $yV2 0 1.0; stack $x 0 1 3 h
}


# PMOS row in its n-well: MPRD and MPR (ABBA in pairs of fingers), MPD and MPA in one strip
set pR [pitch $L(MPR)]
set nR [expr {2*$NF(MPR)}]
set xR0 3.0
mos MP pfet_01v8_lvt $L(MPR) $w(MPR) $nR [expr {$xR0 + ($nR*$pR + 0.29)/2}] $yP
# ABBA in pairs: A = MPRD (drain pr), B = MPR (drain VGR), sources VDD
set cP {VDD}
foreach u {A B B A A B B A} {lappend cP [expr {$u eq "A" ? "pr" : "VGR"}] VDD}
set lvP [dict create VDD [expr {$yP-6.0}] pr $yP VGR [expr {$yP+6.0}]]
sd MP $cP $lvP 1.0
grail MP b
set xMPe [colx MP $nR]
set pA [pitch $L(MA)]
set nA $NF(MA)
set xA [expr {$xMPe + 2.0 + ($nA*$pA + 0.29)/2}]
mos MA pfet_01v8_lvt $L(MA) $w(MA) $nA $xA $yP
# finger 0 is MPD (drain pdr, gate pdr), fingers 1..17 are MPA (drain A, gate PD)
set cA {pdr}
for {set j 1} {$j <= $nA} {incr j} {lappend cA [expr {$j % 2 ? "VDD" : "A"}]}
set lvA [dict create pdr [expr {$yP-2.0}] VDD [expr {$yP-2.0}] A [expr {$yP+2.0}]]
sd MA [lreplace $cA 0 0 -] $lvA 0.8
set act {}; for {set k 1} {$k < $nA} {incr k} {lappend act $k}
gvia MA t $act
# MPD: gate pad joined to its drain column
set x0 [colx MA 0]
hw m1 [pady MA b] [expr {$x0-0.13}] [expr {[fgx MA 0]+[padw MA]/2}] 0.23
vw m1 $x0 [pady MA b] [expr {$yP-2.0}] 0.26
# n-well and its ring tied to VDD
set nx1 0.8
set nx2 [expr {[colx MA $nA] + 1.6}]
rect nwell $nx1 $ynw $nx2 $ynwT
ring n [expr {$nx1+0.5}] [expr {$ynw+0.5}] [expr {$nx2-0.5}] [expr {$ynwT-0.5}]
hw m2 [expr {$yP-6.0}] [expr {$nx1+0.5}] [colx MP 0] 1.0
v1 [expr {$nx1+0.5}] [expr {$yP-6.0}]
hw m2 [expr {$yP-2.0}] [colx MA 1] [expr {$nx2-0.5}] 0.8
v1 [expr {$nx2-0.5}] [expr {$yP-2.0}]
pin VDD m1 [expr {$nx1+0.5}] [expr {($ynw+$ynwT)/2}]
set xF [expr {$nx2 + 3.0}]
tap p h $yT1 0 [expr {$xF-1.5}] 0.35

# tap row over the n-well and the resistor band: R1 (R1..R4), R5 (R5..R8), R9, R11, RF, RPF,
# straight strips in one orientation, every first end at the bottom
tap p h $yT2 0 [expr {$xF-1.5}] 0.35
set x 3.0
foreach n {R1 R5 R9 R11 RF RPF} {
  res $n $RW($n) $RL($n) $RN($n) $x [expr {$yRb + [rh $n]/2}] b
  set x [expr {$x + ($RN($n)-1)*[g $n 3] + $RW($n)/2 + 2.0 + 0.7}]
}
set yRh [lindex [t1 R1] 1]

# substrate ring, and the MIM field
set yC2 [expr {$yL + 5.5}]
mim C2 $RW(CU) $RL(CU) 10 5 [expr {$xF + 164.7}] [expr {$yC2 + 79.0}]
lassign $::dev(C2) c2x1 c2y1 c2x2 c2y2
set yS [expr {$c2y2 + 3.0}]
set xc $c2x1
foreach {n k} {CPF 2 CF 4 C1 2} {
  set wd [expr {$k*33.06 - 1.2}]
  mim $n $RW(CU) $RL(CU) $k 1 [expr {$xc + $wd/2}] [expr {$yS + 15.2}]
  set xc [expr {$xc + $wd + 3.0}]
}
set yTop [expr {$yS + 30.4 + 7.8}]
set xo2 [expr {$c2x2 + 2.0}]
ring p 0 0 $xo2 $yTop
pin VSS m1 0.15 [expr {$yTop/2}]

# joins of the MIM arrays at their edges: the PCell joins a column's units, the script its columns
# capm centre of unit k of an array (pitch 33.06 um across, 31.9 um up)
proc ucx {n k} {expr {[lindex $::dev($n) 0] + 15.2 + $k*33.06}}
proc ucy {n r} {expr {[lindex $::dev($n) 1] + 15.2 + $r*31.9}}
set C2n 10; set C2r 5
# C2: top plates (YC) on m4 below the array, bottom plates (VSS) on m3 above it
set yYC [expr {$c2y1 - 1.2}]
set yC2V [expr {$c2y2 + 1.5}]
for {set k 0} {$k < $C2n} {incr k} {
  vw m4 [ucx C2 $k] $yYC [expr {[ucy C2 0] - 10.0}] 1.0
  vw m3 [expr {[ucx C2 $k] + 8.0}] [expr {[ucy C2 [expr {$C2r-1}]] + 10.0}] $yC2V 1.0
}
hw m4 $yYC [lindex [t2 RS] 0] [ucx C2 [expr {$C2n-1}]] 0.8
hw m3 $yC2V [expr {[ucx C2 0] + 7.5}] $xo2 0.6
stack $xo2 $yC2V 1 3
# YC: RS's far ends up to the strip
for {set k 0} {$k < $RN(RS)} {incr k} {
  set x [expr {$xRS + $k*[g RS 3]}]
  stack $x [lindex [t2 RS] 1] 1 4 h
  vw m4 $x [lindex [t2 RS] 1] $yYC 0.6
}
# the small arrays, one row each: bottom plates on m3 and top plates on m4 along the top edge
set yS3 [expr {$yS + 30.4 + 1.8}]
set yS4 [expr {$yS + 30.4 + 3.0}]
foreach {n k} {CPF 2 CF 4 C1 2} {
  set yin [expr {[ucy $n 0] + 10.0}]
  for {set j 0} {$j < $k} {incr j} {
    vw m3 [expr {[ucx $n $j] + 8.0}] $yin $yS3 0.6
    vw m4 [ucx $n $j] $yin $yS4 0.6
  }
  set x3($n) [expr {[ucx $n 0] - 4.0}]
  set x4($n) [expr {[ucx $n 0] - 2.0}]
  hw m3 $yS3 $x3($n) [expr {[ucx $n [expr {$k-1}]] + 8.3}] 0.6
  hw m4 $yS4 $x4($n) [expr {[ucx $n [expr {$k-1}]] + 0.3}] 0.6
}
# top channel: Y, VG, PD and VDD on m2 from the arrays to the trunks of the device field
set yLY [expr {$yS + 30.4 + 4.0}]
set yLG [expr {$yS + 30.4 + 4.8}]
set yLP [expr {$yS + 30.4 + 5.6}]
set yLV [expr {$yS + 30.4 + 6.4}]
proc up4 {x y4 y2} {v3 $x $y4; vw m3 $x $y4 $y2 0.4; v2 $x $y2}
set xTY [q [expr {([lindex [t2 R1] 0] + [lindex [t1 R5] 0])/2}]]
set xTG [q [expr {[lindex [t2 RF] 0] + 1.4}]]
set xTP [q [expr {[lindex [t2 RPF] 0] + 1.8}]]
set xTV [q [expr {$nx2 - 0.5}]]
up4 $x4(C1) $yS4 $yLY; hw m2 $yLY $xTY $x4(C1) 0.4
up4 $x4(CF) $yS4 $yLG; hw m2 $yLG $xTG $x4(CF) 0.4
up4 $x4(CPF) $yS4 $yLV; hw m2 $yLV $xTV $x4(CPF) 0.4
vw m3 $x3(CPF) $yS3 $yLP 0.4; v2 $x3(CPF) $yLP; hw m2 $yLP $xTP $x3(CPF) 0.4
foreach n {CF C1} {vw m3 $x3($n) $yS3 $yTop 0.6; stack $x3($n) $yTop 1 3 h}

# trunks of the device field (m3 up and down, m4 across over row 1)
# Y: R4 to R5, up to the top channel
lassign [t2 R1] xa ya
hw m1 $ya $xa [lindex [t1 R5] 0] 0.6
trunk $xTY $ya 1 $yLY 2
pin Y m3 $xTY [expr {$ya + 3.0}]
# VDD: R1's and R9's first ends down to the n-well ring; the ring up to the top channel
foreach n {R1 R9} {
  lassign [t1 $n] xa ya
  v1 $xa $ya; vw m2 $xa $ya [expr {$ynwT-0.5}] 0.4; v1 $xa [expr {$ynwT-0.5}] h
}
trunk $xTV [expr {$ynwT-1.5}] 1 $yLV 2
# VSS: R8's end to the tap row
lassign [t2 R5] xa ya
vw m1 $xa $ya $yT2 0.4
# P: R9 to R11, down to the NB copies' P line, across on m4 to MR's sources
lassign [t2 R9] xa ya
hw m1 $ya $xa [lindex [t1 R11] 0] 0.6
set xTPp [q [expr {$xa + 2.0}]]
set yP4 14.5
trunk $xTPp [dict get $lvB P] 2 $ya 1
v3 $xTPp $yP4
set xMRp [colx MR 2]
hw m4 $yP4 $xTPp $xMRp 0.4
v3 $xMRp $yP4; vw m3 $xMRp $yP4 $yA1 0.4; v2 $xMRp $yA1
# yd: MDY's drains up, across on m4 and up to R11's far end
set yd4 15.5
lassign [t2 R11] xa ya
set xTd [q [expr {$xa + 0.8}]]
hw m1 $ya $xa $xTd 0.6
set xdy [colx MDY 3]
v2 $xdy [expr {$yL+2.0}]; vw m3 $xdy [expr {$yL+2.0}] $yd4 0.4; v3 $xdy $yd4
hw m4 $yd4 $xTd $xdy 0.4
v3 $xTd $yd4; vw m3 $xTd $yd4 $ya 0.4; stack $xTd $ya 1 3
# pr: MBR's drains up to MPRD's gates and drains
set xTr [q [expr {($xTPp + $xTd)/2}]]
v2 $xTr [dict get $lvB pr]
vw m3 $xTr [dict get $lvB pr] $yP 0.4
stack $xTr [pady MP b] 1 3 h
v2 $xTr $yP
# VGR: MR's drain up to MPR's drains and on to RF
set xTg [colx MR 1]
v2 $xTg $yYR
vw m3 $xTg $yYR [expr {$yP+6.0}] 0.4
v2 $xTg [expr {$yP+6.0}]
lassign [t1 RF] xa ya
v2 $xa [expr {$yP+6.0}]; vw m3 $xa [expr {$yP+6.0}] $ya 0.4; stack $xa $ya 1 3
# pdr: MBD's drains up, across on m4 to MPD and RPF
set ypd4 16.5
set xpd [lindex $xs(pdr) 0]
vw m3 $xpd [dict get $lvB pdr] $ypd4 0.4; v3 $xpd $ypd4
set xpdA [colx MA 0]
hw m4 $ypd4 $xpd $xpdA 0.4
v3 $xpdA $ypd4; vw m3 $xpdA $ypd4 $yP 0.4; stack $xpdA $yP 1 3
lassign [t1 RPF] xa ya
v3 $xa $ypd4; vw m3 $xa $ypd4 $ya 0.4; stack $xa $ya 1 3
# VG: RF's far end, up to CF and down to M1's gates
lassign [t2 RF] xa ya
hw m1 $ya $xa $xTG 0.6
set yG4 13.5
trunk $xTG $ya 1 $yLG 2
vw m3 $xTG $yG4 $ya 0.4
v3 $xTG $yG4
set xg1 [colx M1 16]
hw m4 $yG4 $xTG $xg1 0.4
v3 $xg1 $yG4; vw m3 $xg1 $yG4 [pady M1 t] 0.4; stack $xg1 [pady M1 t] 1 3 h
# PD: RPF's far end, up to CPF and down to MPA's gates
lassign [t2 RPF] xa ya
hw m1 $ya $xa $xTP 0.6
trunk $xTP $ya 1 $yLP 2
set yPD4 [expr {($ynwT + $yT2)/2 - 0.2}]
vw m3 $xTP $yPD4 $ya 0.4; v3 $xTP $yPD4
set xPA [fgx MA 5]
hw m4 $yPD4 $xTP $xPA 0.4
v3 $xPA $yPD4; vw m3 $xPA $yPD4 [pady MA t] 0.4; v2 $xPA [pady MA t]
# A: M1's drains out of the well, up to MPA's drains and across to MSF's gates
set xTA [expr {$bx + $ox + 0.4}]
hw m2 $yA1 [colx M1 [expr {$NF(M1)-1}]] [expr {$xTA+0.2}] 1.0
v2 $xTA $yA1; vw m3 $xTA $yA1 [expr {$yP+2.0}] 0.4; v2 $xTA [expr {$yP+2.0}]
hw m2 [expr {$yP+2.0}] $xTA [colx MA 2] 0.8
set yA4 13.0
v3 $xTA $yA4; hw m4 $yA4 $xTA $xgA 0.4
v3 $xgA $yA4; vw m3 $xgA $yA4 [pady MSF t] 0.4; stack $xgA [pady MSF t] 1 3 h
# NB: the copies' gate rail across on m4 to MSB's gates; the port on the rail
set yNB4 12.0
set xn1 [colx MB $nBd]
v2 $xn1 [pady MB t]; vw m3 $xn1 [pady MB t] $yNB4 0.4; v3 $xn1 $yNB4
set xn2 [fgx MSB 1]
hw m4 $yNB4 $xn1 $xn2 0.4
v3 $xn2 $yNB4; vw m3 $xn2 $yNB4 [pady MSB t] 0.4; stack $xn2 [pady MSB t] 1 3 h
pin NB m2 [colx MB 1] [pady MB t]
# MSF's drain up to the n-well ring; the deep n-well's ring likewise
set x [colx MSF 1]
v2 $x [expr {$yL+1.2}]; vw m3 $x [expr {$yL+1.2}] [expr {$ynw+0.5}] 0.4; stack $x [expr {$ynw+0.5}] 1 3 h
set x [expr {$bx + $tr - 3.0}]
trunk $x [expr {$by+$tt}] 1 [expr {$ynw+0.5}] 1

finish
puts "lynqor_vref: [f [expr {$xo2+0.41}]] x [f [expr {$yTop+0.41}]] um"
