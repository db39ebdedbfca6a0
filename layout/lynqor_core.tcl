# sizes, as in xschem/lynqor_core.dev: mos {L W nf} (W total), res {W L segments}, mim {W L}
# each extra segment adds a contact head (about 140 ohm at W 1.41): keep one where the value matters;
# the quiet sources' strips (RX, RF) are in parallel, each of length L
# M0's fingers are as wide as MX's: one m4 strap joins their gate pads
array set size {
  MN  {0.5 56 14}
  MNT {0.5 48 12}
  MNC {0.15 16 4}
  MP  {0.5 8 2}
  MDL {1 325 26}
  ML  {1 150 12}
  MS  {1 100 8}
  MDC {0.5 80 20}
  MSC {0.5 24 6}
  MHC {0.15 32 8}
  MPT {1 125 10}
  MC  {0.15 60 12}
  MX  {1 78 12}
  MF  {0.5 542 50}
  MZ  {0.35 192 16}
  M0  {1 13 2}
  RPL {0.35 54 6}
  RC  {1.41 10 1}
  RX  {1.41 11.45 2}
  RF  {1.41 7.68 4}
  R0  {1.41 26.8 1}
  RZ  {1.41 10.42 1}
  CC  {5.5 5.5}
}

source layout/lynqor_lib.tcl
set top lynqor_core
set parallel {RX RF}

begin
sizes
foreach n {ML MS MPT} {
  if {$L($n) != $L(MDL) || $w($n) != $w(MDL)} {error "$n must match MDL's finger (L and W/nf)"}
}
if {$L(MSC) != $L(MDC) || $w(MSC) != $w(MDC)} {error "MSC must match MDC's finger (L and W/nf)"}

# vertical plan
set yo1 -1.5
set hres 0
foreach n {RX RZ} {set hres [expr {max($hres, [seglen $n] - 0.16 + 4.32)}]}
set yband [expr {$hres/2}]
set ytapB [expr {$hres + 1.0}]
set yB [expr {$ytapB + 1.2 + max($w(MX),$w(M0))/2}]
set yA [expr {$yB + max($w(MX),$w(M0))/2 + 1.6 + $w(MN)/2 + 0.5}]
set ytapA [expr {$yA + $w(MN)/2 + 1.0}]
set ynw [expr {$ytapA + 1.4}]
set yring [expr {$ynw + 0.5}]
set wE [expr {max($w(MP), $w(MF), $w(MZ))}]
set yE [expr {$yring + 0.8 + $wE/2 + 0.5}]
set ytapED [expr {$yE + $wE/2 + 1.3}]
set yD [expr {$ytapED + 1.3 + $w(MDL)/2}]
set yD2 [expr {$yD + $w(MDL)/2 + $w(MDC)/2 + 3.0}]
set yringT [expr {$yD2 + $w(MDC)/2 + 1.3}]
set ynwT [expr {$yringT + 0.5}]

# row A: MNC, N pair (ABBA, a dummy finger at each end of the strip), MNT
set x 0.0
set pN [pitch $L(MN)]
mos MNC nfet_01v8_lvt $L(MNC) $w(MNC) $NF(MNC) [expr {$x + ($NF(MNC)*[pitch $L(MNC)]+0.29)/2}] $yA
set x [expr {$x + [span MNC] + 1.4}]
set nN [expr {2*$NF(MN)}]
set nNd [expr {$nN + 2}]
mos MN nfet_01v8_lvt $L(MN) $w(MN) $nNd [expr {$x + ($nNd*$pN + 0.29)/2}] $yA
set x [expr {$x + [span MN] + 1.5}]
mos MNT nfet_01v8_lvt $L(MNT) $w(MNT) $NF(MNT) [expr {$x + ($NF(MNT)*[pitch $L(MNT)]+0.29)/2}] $yA
set xAend [expr {$x + [span MNT]}]

# ABBA: A = MN1 (Y, drain HD), B = MN2 (X, drain TN), sources TAILN
proc abba {n} {
  set f {}; for {set k 0} {$k < $n} {incr k} {lappend f [lindex {A B B A} [expr {$k % 4}]]}
  return $f
}
proc abba_cols {f da db s} {
  set c [list [expr {[lindex $f 0] eq "A" ? $da : $db}]]
  for {set k 1} {$k < [llength $f]} {incr k} {
    set a [lindex $f [expr {$k-1}]]; set b [lindex $f $k]
    lappend c [expr {$a ne $b ? $s : ($a eq "A" ? $da : $db)}]
  }
  lappend c [expr {[lindex $f end] eq "A" ? $da : $db}]
}
set fN [abba $nN]
set lv [dict create HD [expr {$yA-1.3}] TAILN $yA TN [expr {$yA+1.3}] VSS [expr {$yA-1.3}] G [expr {$yA-1.3}]]
# the end fingers are dummies: gate on VSS, both sides on the active end's drain (HD)
set cN [abba_cols $fN HD TN TAILN]
sd MN [concat [lindex $cN 0] $cN [lindex $cN end]] $lv
foreach k [list 0 [expr {$nNd-1}]] {vw m1 [fgx MN $k] [pady MN t] $ytapA 0.3}
set cols {}; for {set j 0} {$j <= $NF(MNT)} {incr j} {lappend cols [expr {$j % 2 ? "TAILN" : "VSS"}]}
sd MNT $cols $lv
set cols {}; for {set j 0} {$j <= $NF(MNC)} {incr j} {lappend cols [expr {$j % 2 ? "G" : "TN"}]}
sd MNC $cols $lv
# straps that run on past a strip
hw m2 $yA [colx MN 0] [colx MNT $NF(MNT)] 0.8
hw m2 [expr {$yA+1.3}] [colx MNC 0] [colx MN [expr {$nN+1}]] 0.8
set fa {}; set fb {}
for {set k 0} {$k < $nN} {incr k} {if {[lindex $fN $k] eq "A"} {lappend fa [expr {$k+1}]} else {lappend fb [expr {$k+1}]}}

# P pair, its trunks sit over the N pair
set pP [pitch $L(MP)]
set nP [expr {2*$NF(MP)}]
set cxP [fgx MN [expr {$nN/2 - 1}]]
set xMPl [expr {$cxP - ($nP*$pP+0.29)/2}]
set xMPr [expr {$cxP + ($nP*$pP+0.29)/2}]
set xTrX [expr {$cxP - 1.2}]
set xTrY [expr {$cxP - 0.4}]
set xTrTN [expr {$cxP + 0.4}]
set xTrTP [expr {$cxP + 1.2}]
set xTrVP [expr {$xMPl - $pP - 1.6}]
set xTrPLD [expr {$xMPr + $pP + 1.6}]
set xTrPL [expr {$xTrPLD + 0.8}]

gvia MN t $fa $xTrY
gvia MN b $fb $xTrX
grail MNT t
pin NB m1 [fgx MNT [expr {$NF(MNT)-1}]] [pady MNT t]
# MNC: short gate, contacts alternate, joined on the left
set xNC [expr {[colx MNC 0] - 0.6}]
grail MNC t $xNC; grail MNC b $xNC
vw m1 $xNC [pady MNC b] [pady MNC t] 0.23
pin NC m1 $xNC $yA
# MNT sources to the tap row
foreach j [list 2 [expr {$NF(MNT)-2}]] {
  set xv [colx MNT $j]
  v2 $xv [expr {$yA-1.3}]
  vw m3 $xv [expr {$yA-1.3}] $ytapA
  stack $xv $ytapA 1 3 h
}

# row B: MX under the N pair, M0 right of MC
set xMX [expr {$xTrX + 2*[pitch $L(MX)]}]
mos MX nfet_01v8 $L(MX) $w(MX) $NF(MX) $xMX $yB
set lvB [dict create X [expr {$yB+1.5}] SX [expr {$yB-1.5}] Z [expr {$yB+1.5}] S0 [expr {$yB-1.5}]]
set cols {}; for {set j 0} {$j <= $NF(MX)} {incr j} {lappend cols [expr {$j % 2 ? "X" : "SX"}]}
sd MX $cols $lvB
grail MX t

# MC in its isolated p-well on deep n-well
set pC [pitch $L(MC)]
lassign [isoring [expr {$NF(MC)*$pC/2 + 0.145}] $w(MC)] hx hy
set bx [expr {$xAend + 1.5 + [isodnw $hx] + 0.4}]
set by $yB
mos MC nfet_01v8_lvt $L(MC) $w(MC) $NF(MC) $bx $by
set cols {}; for {set j 0} {$j <= $NF(MC)} {incr j} {lappend cols [expr {$j % 2 ? "F" : "X"}]}
sd MC $cols [dict create X [expr {$by-1.2}] F [expr {$by+1.2}]]
# body ring tied to X
hw m2 [expr {$by-1.2}] [expr {$bx-$hx}] [colx MC 0] 0.8
v1 [expr {$bx-$hx}] [expr {$by-1.2}]
# deep n-well, n-well frame with its tap tied to VDD, isolated p-well inside
lassign [isowell mc_well $bx $by $hx $hy] dx dy ox oy tr tt
# gate GC: contacts alternate, joined on the right, out over the rings on m2
set xgc [expr {[colx MC $NF(MC)] + 0.6}]
grail MC t "" $xgc; grail MC b "" $xgc
vw m1 $xgc [pady MC b] [pady MC t] 0.23
v1 $xgc $by
hw m2 $by $xgc [expr {$bx+$ox+0.8}]
v2 [expr {$bx+$ox+0.8}] $by
vw m3 [expr {$bx+$ox+0.8}] [expr {$by-0.6}] [expr {$by+0.6}]
pin GC m3 [expr {$bx+$ox+0.8}] [expr {$by+0.4}]
# X from the N pair's rail down to the body ring
hw m2 [pady MN b] [colx MN $nNd] [expr {$bx-$hx}]
vw m2 [expr {$bx-$hx}] [pady MN b] [expr {$by-1.2}]

# row E positions: P pair at cxP, MF, MZ
set pF [pitch $L(MF)]; set pZ [pitch $L(MZ)]
set xMF [expr {$xMPr + 0.3 + $pP + 0.29 + 1.2 + ($NF(MF)*$pF + 0.29)/2}]
set xMZ [expr {$xMF + ($NF(MF)*$pF + 0.29)/2 + 1.2 + ($NF(MZ)*$pZ + 0.29)/2}]
# M0 right of the MC block, under MZ where it fits
set xM0 [expr {max($bx + $ox + 2.4 + ($NF(M0)*[pitch $L(M0)]+0.29)/2, $xMZ - ($NF(MZ)*$pZ)/2 + 0.6)}]
mos M0 nfet_01v8 $L(M0) $w(M0) $NF(M0) $xM0 $yB
set cols {}; for {set j 0} {$j <= $NF(M0)} {incr j} {lappend cols [expr {$j % 2 ? "Z" : "S0"}]}
sd M0 $cols $lvB
grail M0 t
# NQ: MX and M0 gates joined on m4 over the MC block
set xq1 [expr {[colx MX $NF(MX)] + 0.7}]
set xq2 [expr {[colx M0 0] - 0.7}]
hw m1 [pady MX t] [fgx MX [expr {$NF(MX)-1}]] $xq1 0.23
hw m1 [pady M0 t] $xq2 [fgx M0 0] 0.23
stack $xq1 [pady MX t] 1 4 h
stack $xq2 [pady M0 t] 1 4 h
hw m4 [pady MX t] $xq1 $xq2
pin NQ m1 [fgx MX 0] [pady MX t]
set xAll [expr {$xM0 + [span M0]/2}]

# row E: P pair (ABBA, a dummy finger at each end of the strip), MF, MZ
set ytE $ytapED
set nPd [expr {$nP + 2}]
mos MP pfet_01v8_lvt $L(MP) $w(MP) $nPd $cxP $yE
# A = MP1 (Y, drain VSS), B = MP2 (X, drain TN), sources TAILP
set fP [abba $nP]
# the end fingers are dummies: gate on VDD, both sides on the active end's drain (VSS)
set cP [abba_cols $fP VSS TN TAILP]
sd MP [concat [lindex $cP 0] $cP [lindex $cP end]] [dict create TN [expr {$yE+1.3}] TAILP $yE VSS [expr {$yE-1.3}]]
foreach k [list 0 [expr {$nPd-1}]] {vw m1 [fgx MP $k] [pady MP t] $ytE 0.3}
hw m2 [expr {$yE+1.3}] [colx MP 0] [expr {$xTrTN+0.2}] 0.8
hw m2 $yE [colx MP 0] [expr {$xTrTP+0.2}] 0.8
hw m2 [expr {$yE-1.3}] [expr {$xTrVP-0.2}] [colx MP [expr {$nP+1}]] 0.8
set fa {}; set fb {}
for {set k 0} {$k < $nP} {incr k} {if {[lindex $fP $k] eq "A"} {lappend fa [expr {$k+1}]} else {lappend fb [expr {$k+1}]}}
gvia MP t $fa $xTrY
gvia MP b $fb $xTrX

# column metal only where the straps land (F above, SF and Z below): less coupling on F and Z
mos MF pfet_01v8_lvt $L(MF) $w(MF) $NF(MF) $xMF $yE viasrc -30 viadrn +30
mos MZ pfet_01v8_lvt $L(MZ) $w(MZ) $NF(MZ) $xMZ $yE viasrc +25 viadrn -25
set yF [expr {$yE + $w(MF)/2 - 1.5}]
set ySF [expr {$yE - $w(MF)/2 + 1.5}]
set yZ [expr {$yE - $w(MZ)/2 + 1.0}]
set cols {}; for {set j 0} {$j <= $NF(MF)} {incr j} {lappend cols [expr {$j % 2 ? "F" : "SF"}]}
sd MF $cols [dict create F $yF SF $ySF]
set cols {}; for {set j 0} {$j <= $NF(MZ)} {incr j} {lappend cols [expr {$j % 2 ? "Z" : "F"}]}
sd MZ $cols [dict create F $yF Z $yZ]
hw m2 $yF [colx MF 0] [colx MZ $NF(MZ)] 0.8
hw m2 $yZ [expr {min([colx MZ 1], $xM0) - 0.2}] [expr {max([colx MZ 1], $xM0) + 0.2}] 0.8
grail MF t
grail MZ t
grail MZ b
pin PQ m1 [fgx MF 0] [pady MF t]
pin PC m1 [fgx MZ 0] [pady MZ t]

# row D: the local PMOS set, interdigitated in units of two fingers, a dummy finger at each end
set drain [dict create MDL DL ML G MS SD MPT TAILP]
set tl {}; set halves {}
foreach n {MDL ML MS MPT} {
  set u [expr {$NF($n)/2}]
  for {set k 0} {$k < $u} {incr k} {lappend tl [list [expr {($k+0.5)/$u}] $n]}
  if {$NF($n) % 2} {lappend halves $n}
}
if {[llength $halves] > 2} {error "at most two of MDL ML MS MPT may have odd fingers"}
set fD {}; set cD {}
if {[llength $halves] == 2} {set n [lindex $halves 1]; lappend fD $n; lappend cD [dict get $drain $n]}
lappend cD VDD
foreach t [lsort -real -index 0 $tl] {
  set n [lindex $t 1]; lappend fD $n $n; lappend cD [dict get $drain $n] VDD
}
if {[llength $halves] >= 1} {set n [lindex $halves 0]; lappend fD $n; lappend cD [dict get $drain $n]}
set nD [llength $fD]
set nDd [expr {$nD + 2}]
set pD [pitch $L(MDL)]
set xG [colx MNC 1]
set xD0 [expr {$xG - 2.5}]
mos MD pfet_01v8_lvt $L(MDL) $w(MDL) $nDd [expr {$xD0 + ($nDd*$pD + 0.29)/2}] $yD
set xD1 [expr {$xD0 + [span MD]}]
set lvD [dict create VDD [expr {$yD-5.0}] DL [expr {$yD-2.5}] G $yD SD [expr {$yD+2.5}] TAILP [expr {$yD+5.0}]]
# the end fingers are dummies: gate on VDD (up to the ring), both sides on the end column's net
sd MD [concat [lindex $cD 0] $cD [lindex $cD end]] $lvD 1.0
foreach k [list 0 [expr {$nDd-1}]] {vw m1 [fgx MD $k] [pady MD t] $yringT 0.3}
foreach net {DL G SD TAILP} {hw m2 [dict get $lvD $net] [expr {min($xG,[colx MD 1])-0.3}] [expr {[colx MD [expr {$nD+1}]]+0.2}] 1.0}
set fa {}; set fb {}
for {set k 0} {$k < $nD} {incr k} {if {[lindex $fD $k] eq "MDL"} {lappend fa [expr {$k+1}]} else {lappend fb [expr {$k+1}]}}
gvia MD t $fa
gvia MD b $fb

# row D, upper strip: cascodes of MDL and MS on Y at one density, DL and SD at TAILP's level;
# a dummy finger at the outer end of each (MSC's left, MDC's right), the gap between them as it was
set pD2 [pitch $L(MDC)]
set xMSC [expr {$xTrTN + 0.6}]
set xMDC [expr {$xMSC + ($NF(MSC)*$pD2 + 0.29)/2 + 0.6 + ($NF(MDC)*$pD2 + 0.29)/2}]
mos MSC pfet_01v8_lvt $L(MSC) $w(MSC) [expr {$NF(MSC)+1}] [expr {$xMSC - $pD2/2}] $yD2
mos MDC pfet_01v8_lvt $L(MDC) $w(MDC) [expr {$NF(MDC)+1}] [expr {$xMDC + $pD2/2}] $yD2
set lvD2 [dict create SD [expr {$yD2-1.3}] TN [expr {$yD2+1.3}] DL [expr {$yD2-1.3}] PLD [expr {$yD2+1.3}]]
# the end fingers are dummies: gate on VDD (up to the ring), both sides on the end column's net
set cols {}; for {set j 0} {$j <= $NF(MSC)} {incr j} {lappend cols [expr {$j % 2 ? "TN" : "SD"}]}
sd MSC [concat [lindex $cols 0] $cols] $lvD2
set cols {}; for {set j 0} {$j <= $NF(MDC)} {incr j} {lappend cols [expr {$j % 2 ? "PLD" : "DL"}]}
sd MDC [concat $cols [lindex $cols end]] $lvD2
vw m1 [fgx MSC 0] [pady MSC t] $yringT 0.3
vw m1 [fgx MDC $NF(MDC)] [pady MDC t] $yringT 0.3
set all {}; for {set k 1} {$k <= $NF(MSC)} {incr k} {lappend all $k}
gvia MSC b $all
set all {}; for {set k 0} {$k < $NF(MDC)} {incr k} {lappend all $k}
gvia MDC b $all [colx MSC 1]
# DL and SD up from row D
set xDL [colx MDC 10]
vw m3 $xDL [dict get $lvD DL] [expr {$yD2-1.3}]
v2 $xDL [dict get $lvD DL]; v2 $xDL [expr {$yD2-1.3}]
set xSD [expr {($xTrTP + $xTrPLD)/2}]
vw m3 $xSD [dict get $lvD SD] [expr {$yD2-1.3}]
v2 $xSD [dict get $lvD SD]; v2 $xSD [expr {$yD2-1.3}]
hw m2 [expr {$yD2+1.3}] [expr {$xTrPLD-0.2}] [colx MDC 1] 0.8

# n-well, its tap ring and the tap row between rows E and D
set xR [expr {max($xD1, [colx MZ $NF(MZ)] + 0.5)}]
set nx1 [expr {$xD0 - 1.5}]; set nx2 [expr {$xR + 1.5}]
rect nwell $nx1 $ynw $nx2 $ynwT
ring n [expr {$nx1+0.5}] $yring [expr {$nx2-0.5}] $yringT
tap n h $ytapED [expr {$nx1+0.5}] [expr {$nx2-0.5}] 0.35
hw m2 [dict get $lvD VDD] [expr {$nx1+0.5}] [expr {$nx2-0.5}] 1.0
v1 [expr {$nx1+0.5}] [dict get $lvD VDD]
v1 [expr {$nx2-0.5}] [dict get $lvD VDD]
pin VDD m1 [expr {$nx1+0.65}] [expr {($yring+$yringT)/2}]

# trunks
# Y and X: P pair rails down to the N pair rails; X on to MX
vw m3 $xTrY [pady MSC b] [pady MN t]
v2 $xTrY [pady MSC b]
v2 $xTrY [pady MP t]; v2 $xTrY [pady MN t]
pin Y m3 $xTrY [expr {$ytapA + 0.6}]
vw m3 $xTrX [pady MP b] [expr {$yB+1.5}]
v2 $xTrX [pady MP b]; v2 $xTrX [pady MN b]; v2 $xTrX [expr {$yB+1.5}]
pin X m3 $xTrX [expr {$ytapA + 0.6}]
# TN: row D, P pair, N pair
vw m3 $xTrTN [expr {$yD2+1.3}] [expr {$yA+1.3}]
v2 $xTrTN [expr {$yD2+1.3}]; v2 $xTrTN [expr {$yE+1.3}]; v2 $xTrTN [expr {$yA+1.3}]
pin TN m3 $xTrTN [expr {$ytapA + 0.6}]
# TAILP: row D to the P pair
vw m3 $xTrTP [dict get $lvD TAILP] $yE
v2 $xTrTP [dict get $lvD TAILP]; v2 $xTrTP $yE
# MP1's drain to the tap row over row A
vw m3 $xTrVP [expr {$yE-1.3}] $ytapA
v2 $xTrVP [expr {$yE-1.3}]; stack $xTrVP $ytapA 1 3 h
# F: MC up to MF and MZ
set xF [colx MC [expr {2*($NF(MC)/4)+1}]]
vw m3 $xF [expr {$by+1.2}] $yF
v2 $xF [expr {$by+1.2}]; v2 $xF $yF
# Z: M0 up to MZ and down to RZ
set xZ [colx M0 1]
# MC's deep n-well ring to VDD
set xDW [expr {$bx + $tr - 1.0}]
stack $xDW [expr {$by+$tt}] 1 3 h
vw m3 $xDW [expr {$by+$tt}] $yring
stack $xDW $yring 1 3 h


# bottom band: RX under MX, RZ under M0; R0 upright at the right edge
proc rh {n} {expr {[seglen $n] - 0.16 + 4.32}}
set xRX [colx MX 2]
res RX $RW(RX) $RL(RX) $RN(RX) $xRX [expr {[rh RX]/2}] t
res RZ $RW(RZ) $RL(RZ) $RN(RZ) $xZ [expr {[rh RZ]/2}] t
set xR0 [expr {max($nx2, [lindex [t2 RZ] 0] + $RW(RZ)/2) + 1.5 + $RW(R0)/2}]
res R0 $RW(R0) $RL(R0) $RN(R0) $xR0 [expr {[rh R0]/2}] b
set xo2 [expr {[lindex [t2 R0] 0] + $RW(R0)/2 + 1.5}]
# SX, S0 and Z trunks
vw m3 $xRX [expr {$yB-1.5}] [lindex [t1 RX] 1]
v2 $xRX [expr {$yB-1.5}]; stack $xRX [lindex [t1 RX] 1] 1 3
hw m2 [expr {$yB-1.5}] [colx M0 0] [expr {$xR0+0.2}] 0.8
vw m3 $xR0 [expr {$yB-1.5}] [lindex [t1 R0] 1]
v2 $xR0 [expr {$yB-1.5}]; stack $xR0 [lindex [t1 R0] 1] 1 3
vw m3 $xZ [lindex [t1 RZ] 1] $yZ
stack $xZ [lindex [t1 RZ] 1] 1 3; v2 $xZ [expr {$yB+1.5}]; v2 $xZ $yZ
pin Z m3 $xZ [expr {$ytapA + 0.6}]
# YR: R_Z's lower head up to metal 4 through via arrays, metal 2 to 4 over R_Z's body, where the
# top takes YR to the return (YR's wire under 2 ohm, review R30)
# (the plates stop 2.6 um under the upper head, Z's)
lassign [t2 RZ] xa ya
set yp [expr {[lindex [t1 RZ] 1] - 2.6}]
# the head's own li-to-m1 contacts (the PCell's, 1.25 x 1.985 um; mcon squares 0.17 um at 0.19)
# and the three arrays, for the top's sum of YR's wire
set rhead [expr {9.3/(4*6)}]
set rhead [expr {$rhead + [plate 1 [expr {$xa-0.52}] [expr {$ya-0.98}] [expr {$xa+0.52}] [expr {$ya+0.98}]]}]
set rhead [expr {$rhead + [plate 2 [expr {$xa-0.5}] [expr {$ya-0.9}] [expr {$xa+0.5}] $yp]}]
set rhead [expr {$rhead + [plate 3 [expr {$xa-0.5}] [expr {$ya-0.9}] [expr {$xa+0.5}] $yp]}]
rect m4 [expr {$xa-1.5}] [expr {$ya-0.9}] [expr {$xa+1.5}] [expr {$yp+0.05}]
note yr_plate [format %.3f [expr {$yp - $ya}]]
note yr_core [format %.3f $rhead]
pin YR m3 $xa [expr {$ya+0.7}]
# supply ends: RX to the tap row above or the ring below, R0 to the ring beside
lassign [t2 RX] xa ya; vw m1 $xa $ya [expr {$ya > [rh RX]/2 ? $ytapB : $yo1}] 0.5
lassign [t2 R0] xa ya; hw m1 $ya $xa $xo2 0.6

# bottom band beside RX: MHC on NC, the half-scale's cascode (HD at TN's level); the half-scale
# itself sits in lynqor_trim beside the units, on HD
set yH $yband
set xMHC [expr {$xTrPLD + 0.3}]
mos MHC nfet_01v8_lvt $L(MHC) $w(MHC) $NF(MHC) $xMHC $yH
set lvH [dict create PLD [expr {$yH+1.3}] HD $yH]
set cols {}; for {set j 0} {$j <= $NF(MHC)} {incr j} {lappend cols [expr {$j % 2 ? "PLD" : "HD"}]}
sd MHC $cols $lvH
set xHD [expr {[colx MHC $NF(MHC)] + 0.8}]
hw m2 $yH [expr {[colx MHC 0]-0.2}] [expr {$xHD+0.2}] 0.8
# NC: from MNC's gate down the left edge and along under RX
set xl [expr {[colx MHC 0] - 0.6}]
grail MHC b $xl; grail MHC t $xl
vw m1 $xl [pady MHC b] [pady MHC t] 0.23
v1 $xl [pady MHC b] h
hw m2 [pady MHC b] $xNC $xl 0.4
v2 $xNC [pady MHC b]
vw m3 $xNC [pady MHC b] $yA
stack $xNC $yA 1 3
# HD: MN1's drains down to MHC's source, a port for the half-scale in lynqor_trim
vw m3 $xHD $yH [expr {$yA-1.3}]
v2 $xHD $yH; v2 $xHD [expr {$yA-1.3}]
pin HD m3 $xHD [expr {$yH + 0.6}]

# top band: RC over G, the MIM beside it, RPL, RF over SF
set yb0 [expr {$ynwT + 1.5}]
res RC $RW(RC) $RL(RC) $RN(RC) $xG [expr {$yb0 + [rh RC]/2}] b
vw m3 $xG [expr {$yA-1.3}] [lindex [t1 RC] 1]
v2 $xG [expr {$yA-1.3}]; v2 $xG [dict get $lvD G]; stack $xG [lindex [t1 RC] 1] 1 3
pin G m3 $xG [expr {$ytapA + 0.6}]
set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $RW(CC) l $RL(CC)]
set xCC [expr {$xG + $RW(RC)/2 + 1.5 + 0.2 + $RW(CC)/2 + 0.73}]
set yCC [expr {$yb0 + 0.2 + $RL(CC)/2}]
place $c CC $xCC $yCC
lassign [t2 RC] xa ya
stack $xa $ya 1 4
hw m4 $ya $xa [expr {$xCC - 0.73}] 0.6
vw m4 [expr {$xCC - 0.73}] $ya $yCC 0.6
# PLD and PL to RPL
set xRPL [expr {$xTrPL + 1.2}]
res RPL $RW(RPL) $RL(RPL) $RN(RPL) $xRPL [expr {$yb0 + [rh RPL]/2}] b
lassign [t1 RPL] xa ya
vw m3 $xTrPLD [expr {$yH+1.3}] [expr {$ya+0.5}]
v2 $xTrPLD [expr {$yH+1.3}]; v2 $xTrPLD [pady MD t]; v2 $xTrPLD [expr {$yD2+1.3}]
v2 $xTrPLD [expr {$ya+0.5}]; hw m2 [expr {$ya+0.5}] $xTrPLD $xa; v1 $xa [expr {$ya+0.5}]
lassign [t2 RPL] xb yb
vw m3 $xTrPL [pady MD b] [expr {$yb-0.5}]
v2 $xTrPL [pady MD b]
v2 $xTrPL [expr {$yb-0.5}]; hw m2 [expr {$yb-0.5}] $xTrPL $xb; v1 $xb [expr {$yb-0.5}]
# SF to RF; RF's other end to the n-well ring
set xSF [colx MF [expr {2*($NF(MF)/4)}]]
res RF $RW(RF) $RL(RF) $RN(RF) $xSF [expr {$yb0 + [rh RF]/2}] b
vw m3 $xSF $ySF [lindex [t2 RF] 1]
v2 $xSF $ySF; stack $xSF [lindex [t2 RF] 1] 1 3
lassign [t1 RF] xa ya
vw m1 [expr {$xa + $RW(RF)/4}] $ya $yringT 0.5

# substrate: tap rows and the guard ring around the core
set yTop 0
foreach n {RC RPL RF} {set yTop [expr {max($yTop, $yb0 + [rh $n])}]}
set yTop [expr {max($yTop, $yCC + $RL(CC)/2 + 0.2) + 1.5}]
set xo1 [expr {$nx1 - 1.5}]
ring p $xo1 $yo1 $xo2 $yTop
tap p h $ytapA $xo1 [expr {$xAend + 0.5}] 0.35
tap p h $ytapB $xo1 [expr {$bx - $ox - 1.2}] 0.35
tap p h $ytapB [expr {$bx + $ox + 1.2}] [expr {$xR0 - $RW(R0)/2 - 1.0}] 0.35
pin VSS m1 [expr {$xo1+0.15}] [expr {($yo1+$yTop)/2}]
# the MIM's lower plate to the ring
set xb [expr {$xCC + 3.6}]
vw m3 $xb $yCC $yTop
stack $xb $yTop 1 3 h

finish
puts "lynqor_core: [f [expr {$xo2-$xo1+0.41}]] x [f [expr {$yTop-$yo1+0.41}]] um"
