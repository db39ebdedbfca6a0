# sizes, as in xschem/lynqor_bias.dev: mos {L W nf} (W total), res {W L segments}
# the filter resistors are straight segments in series (an odd count: one end below, one above);
# RB, RQ2..RQ5 keep one segment, since each extra segment adds a contact head to a set value
array set size {
  M3   {4 40 4}
  M4   {4 40 4}
  MB1  {4 120 12}
  MQ1  {4 160 16}
  MC1  {4 40 4}
  MREF {4 16 4}
  M2   {4 64 16}
  MSD  {4 16 4}
  MB3  {4 16 4}
  MC4  {4 64 16}
  MB2  {0.5 9 3}
  MB5  {0.5 3 1}
  MSU  {1 0.42 1}
  MC2  {0.5 3 1}
  MQ2  {1 8 4}
  MQ3  {1 8 4}
  MB4  {0.5 10 1}
  MC3  {0.35 64 8}
  MQ4  {0.5 45.72 4}
  MQ7  {0.35 100 8}
  MSP  {10 0.42 1}
  RB   {1.41 33 1}
  RQ2  {1.41 55.35 1}
  RQ3  {1.41 55.35 1}
  RQ4  {1.41 21.34 1}
  RQ5  {1.41 43.36 1}
  RNC  {0.69 115 3}
  RPC  {2.85 99 3}
  RFNB {0.35 690 11}
  RFNQ {0.35 690 11}
  RFNC {0.35 1080 17}
  RFPC {0.35 1080 17}
  RFPQ {0.35 690 11}
  RFPB {0.35 690 11}
}

source layout/lynqor_lib.tcl
set top lynqor_bias

begin
sizes

# a strip of two-finger units (source, drain, source) of one finger size; where the source net
# changes between units a dummy finger (T) joins them, and a dummy finger (E) ends each side
proc units {seq drain src} {
  set cols [list [dict get $src [lindex $seq 0]]]; set fins {}
  foreach u $seq {
    set s [dict get $src $u]
    if {[lindex $cols end] ne $s} {lappend fins T; lappend cols $s}
    lappend fins $u $u; lappend cols [dict get $drain $u] $s
  }
  list [concat E $fins E] [concat [lindex $cols 0] $cols [lindex $cols end]]
}
# x of the column of net in a strip nearest to x
proc near {n net x} {
  set best ""; set j 0
  foreach c $::cols($n) {
    if {$c eq $net && ($best eq "" || abs([colx $n $j]-$x) < abs($best-$x))} {set best [colx $n $j]}
    incr j
  }
  return $best
}
# trunk: each point (x y kind) rises on m3 to the m4 track at ty; kind 2 lands on an m2 strap,
# kind 1 on m1 (a gate rail or a resistor head), kind 3 is already on m3
proc trunk {ty pts} {
  set xs {}
  foreach p $pts {
    lassign $p x y k
    switch $k {2 {v2 $x $y} 1 {stack $x $y 1 3 h}}
    vw m3 $x $y $ty
    v3 $x $ty
    lappend xs $x
  }
  if {[llength $xs] > 1} {hw m4 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}
}
# a resistor head to m3, beside the head by dx on m1 when the resistor's own m3 would cross it
proc head {n t {dx 0}} {
  lassign [$t $n] x y
  if {$dx != 0} {hw m1 $y $x [expr {$x+$dx}] 0.6; set x [expr {$x+$dx}]}
  stack $x $y 1 3
  list $x $y
}

# vertical plan
set yN 4.6
set ytapN 9.0
set yP 18.8
set yr1 10.8; set yr2 27.0
set yR0 40.0
set ych 28.6

# row N: the nbi strip, MREF and M2 at its centre, the copies spread about it
set seqN {MC4 MC4 MSD MC4 MB3 MC4 MREF M2 M2 M2 M2 M2 M2 M2 M2 MREF MC4 MB3 MC4 MSD MC4 MC4}
set drN [dict create MREF nbi M2 n2 MSD x MB3 pbc MC4 pcu]
set srN [dict create MREF VSS M2 rs MSD VSS MB3 VSS MC4 VSS]
foreach n {MREF M2 MSD MB3 MC4} {
  if {$L($n) != 4 || $w($n) != 4 || [llength [lsearch -all $seqN $n]]*2 != $NF($n)} {error "$n does not fit the nbi strip"}
}
lassign [units $seqN $drN $srN] fN cols(N)
set nfN [llength $fN]
set pN [pitch 4]
set xN0 2.0
mos N nfet_01v8_lvt 4 4 $nfN [expr {$xN0 + ($nfN*$pN+0.29)/2}] $yN
set lvN [dict create VSS [expr {$yN-1.65}] rs [expr {$yN-1.1}] n2 [expr {$yN-0.55}] nbi $yN \
  x [expr {$yN+0.55}] pbc [expr {$yN+1.1}] pcu [expr {$yN+1.65}]]
sd N $cols(N) $lvN 0.3
set real {}; set k 0
foreach f $fN {
  if {$f in {E T}} {vw m1 [fgx N $k] [pady N t] $ytapN 0.3} else {lappend real $k}
  incr k
}
gvia N b $real

# row P: the n2 strip of PMOS copies, spread by the core's row D rule, a dummy finger at each end
set tl {}
foreach n {M3 M4 MB1 MQ1 MC1} {
  if {$L($n) != 4 || $w($n) != 10 || $NF($n) % 2} {error "$n does not fit the n2 strip"}
  set u [expr {$NF($n)/2}]
  for {set k 0} {$k < $u} {incr k} {lappend tl [list [expr {($k+0.5)/$u}] $n]}
}
set seqP {}; foreach t [lsort -real -index 0 $tl] {lappend seqP [lindex $t 1]}
set drP [dict create M3 n2 M4 nbi MB1 nbu MQ1 nqu MC1 ncu]
set srP [dict create M3 VDD M4 VDD MB1 VDD MQ1 VDD MC1 VDD]
lassign [units $seqP $drP $srP] fP cols(P)
set nfP [llength $fP]
set xP0 [expr {$xN0 + $pN/2}]
mos P pfet_01v8_lvt 4 10 $nfP [expr {$xP0 + ($nfP*$pN+0.29)/2}] $yP
set lvP [dict create VDD [expr {$yP-3.75}] n2 [expr {$yP-2.25}] nbi [expr {$yP-0.75}] \
  nbu [expr {$yP+0.75}] nqu [expr {$yP+2.25}] ncu [expr {$yP+3.75}]]
sd P $cols(P) $lvP
set real {}; set k 0
foreach f $fP {
  if {$f eq "E"} {vw m1 [fgx P $k] [pady P t] $yr2 0.3} else {lappend real $k}
  incr k
}
gvia P b $real

# strips' supplies: VSS up to the tap row, VDD up to the ring
foreach j [list 1 [expr {$nfN-1}]] {
  set x [colx N $j]; v2 $x [dict get $lvN VSS]; vw m3 $x [dict get $lvN VSS] $ytapN; stack $x $ytapN 1 3 h
}
foreach j [list 1 [expr {$nfP-1}]] {
  set x [colx P $j]; v2 $x [dict get $lvP VDD]; vw m3 $x [dict get $lvP VDD] $yr2; stack $x $yr2 1 3 h
}
# n2: M2's drains, M3's diode, the P gates; nbi: M4's drain, MREF's diode, the N gates
set xn2 [near N n2 0]
foreach y [list [dict get $lvN n2] [pady P b] [dict get $lvP n2]] {v2 $xn2 $y}
vw m3 $xn2 [dict get $lvN n2] [dict get $lvP n2]
set xnbi [near N nbi 0]
foreach y [list [pady N b] $yN [dict get $lvP nbi]] {v2 $xnbi $y}
vw m3 $xnbi [pady N b] [dict get $lvP nbi]
foreach {s net} {N n2 P n2 N nbi P nbi} {
  set x [expr {$net eq "n2" ? $xn2 : $xnbi}]
  set j 0; set lo ""; set hi ""
  foreach c $cols($s) {if {$c eq $net} {if {$lo eq ""} {set lo [colx $s $j]}; set hi [colx $s $j]}; incr j}
  if {$x < $lo || $x > $hi} {error "$net link outside strip $s's strap"}
}

# small devices: PMOS right of the n2 strip in its well, NMOS right of the well
proc small {n model y x} {
  set pt [pitch $::L($n)]
  mos $n $model $::L($n) $::w($n) $::NF($n) [expr {$x + ($::NF($n)*$pt+0.29)/2}] $y
  expr {$x + $::NF($n)*$pt + 0.29}
}
# columns alternate a and b
proc alt {n a b} {set c {}; for {set j 0} {$j <= $::NF($n)} {incr j} {lappend c [expr {$j % 2 ? $b : $a}]}; return $c}
set x [expr {[colx P $nfP] + 2.5}]
set x [expr {[small MB4 pfet_01v8_lvt $yP $x] + 3.0}]
set x [expr {[small MC3 pfet_01v8_lvt $yP $x] + 3.0}]
set x [expr {[small MQ4 pfet_01v8_lvt $yP $x] + 1.5}]
set x [expr {[small MQ7 pfet_01v8_lvt $yP $x] + 3.0}]
set xPend [small MSP pfet_01v8 $yP $x]
sd MB4 {VDD pbu} [dict create VDD $yP pbu $yP]
sd MC3 [alt MC3 rpc pcu] [dict create rpc [expr {$yP-2.0}] pcu [expr {$yP+2.0}]]
sd MQ4 [alt MQ4 SQ4 dq4] [dict create SQ4 [expr {$yP-2.5}] dq4 [expr {$yP+2.5}]]
sd MQ7 [alt MQ7 dq4 pqu] [dict create dq4 [expr {$yP+2.5}] pqu [expr {$yP-2.5}]]
hw m2 [expr {$yP+2.5}] [colx MQ4 3] [colx MQ7 0] 0.8
sd MSP {VDD x} [dict create VDD $yP x $yP]
grail MB4 t "" [expr {[colx MB4 1]+0.8}]; grail MC3 t "" [expr {[colx MC3 8]+0.8}]; grail MC3 b; grail MQ7 t; grail MQ7 b
grail MQ4 b [expr {[colx MQ4 0]-0.9}]
grail MSP b
# the well and its ring
set nx1 [expr {$xP0 - 5.0}]; set nx2 [expr {$xPend + 2.0}]
rect nwell [expr {$nx1-0.5}] [expr {$yr1-0.5}] [expr {$nx2+0.5}] [expr {$yr2+0.5}]
ring n $nx1 $yr1 $nx2 $yr2
pin VDD m1 [expr {$nx1+0.15}] [expr {($yr1+$yr2)/2}]
# VDD of MB4 and MSP to the ring above
foreach n {MB4 MSP} {
  set xv [expr {[colx $n 0] - 0.6}]
  hw m2 $yP $xv [colx $n 0] 0.8
  v2 $xv $yP; vw m3 $xv $yP $yr2; stack $xv $yr2 1 3 h
}

set x [expr {$nx2 + 3.0}]
set x [expr {[small MB2 nfet_01v8_lvt $yN $x] + 3.0}]
set x [expr {[small MC2 nfet_01v8_lvt $yN $x] + 3.0}]
set x [expr {[small MSU nfet_01v8 $yN $x] + 3.0}]
set x [expr {[small MB5 nfet_01v8_lvt $yN $x] + 3.0}]
set x [expr {[small MQ2 nfet_01v8 $yN $x] + 2.0}]
set xNend [small MQ3 nfet_01v8 $yN $x]
sd MB2 [alt MB2 VSS nbu] [dict create VSS [expr {$yN-0.8}] nbu [expr {$yN+0.8}]]
sd MC2 {rnc ncu} [dict create rnc $yN ncu $yN]
sd MSU {nbi n2} [dict create nbi $yN n2 $yN]
sd MB5 {pbc pbu} [dict create pbc $yN pbu $yN]
sd MQ2 [alt MQ2 SQ2 dq2] [dict create SQ2 [expr {$yN-0.5}] dq2 [expr {$yN+0.5}]]
sd MQ3 [alt MQ3 SQ3 pqu] [dict create SQ3 [expr {$yN-0.5}] pqu [expr {$yN+0.5}]]
grail MB2 t "" [expr {[colx MB2 3]+0.8}]
foreach n {MC2 MB5} {grail $n t}
grail MSU b
grail MQ2 t "" [expr {[colx MQ2 4]+0.3}]; grail MQ3 t [expr {[colx MQ2 4]-0.3}]
# nf=1 devices: the two sides taken out beside the device, apart enough for two m3 drops
foreach n {MC2 MB5 MSU} {
  hw m2 $yN [expr {[colx $n 0]-0.9}] [colx $n 0] 0.4
  hw m2 $yN [colx $n 1] [expr {[colx $n 1]+0.9}] 0.4
}

# bottom band of routes: the track heights between the rows (m4 over m3 drops)
set yt {7.4 8.2 9.0 9.8 10.6 11.4 12.2 13.0}
# the VSS sources of MB2 to the tap row
set xv [colx MB2 0]; v2 $xv [expr {$yN-0.8}]; vw m3 $xv [expr {$yN-0.8}] $ytapN; stack $xv $ytapN 1 3 h
# MSP's gate on VSS: down to the tap row
set xg [expr {[fgx MSP 0]}]
stack $xg [pady MSP b] 1 3 h
vw m3 $xg $ytapN [pady MSP b]; stack $xg $ytapN 1 3 h
# n2 to MSU's drain, nbi to its source
trunk [lindex $yt 0] [list [list $xn2 [dict get $lvN n2] 3] [list [expr {[colx MSU 1]+0.8}] $yN 2]]
trunk [lindex $yt 1] [list [list $xnbi $yN 3] [list [expr {[colx MSU 0]-0.8}] $yN 2]]
# x: MSD's drains, MSP's drain, MSU's gate
set xg [fgx MSU 0]
trunk [lindex $yt 2] [list [list [near N x 1e9] [dict get $lvN x] 2] [list [colx MSP 1] $yP 2] [list $xg [pady MSU b] 1]]
# pbc: MB3's drains to MB5's source
trunk [lindex $yt 3] [list [list [near N pbc 1e9] [dict get $lvN pbc] 2] [list [expr {[colx MB5 0]-0.8}] $yN 2]]
# pcu: MC3's diode straight down to MC4's drains
set xc [colx MC3 3]
v2 $xc [expr {$yP+2.0}]; v2 $xc [dict get $lvN pcu]
vw m3 $xc [dict get $lvN pcu] [expr {$yP+2.0}]
set xe [expr {[colx MC3 8]+0.6}]
hw m2 [expr {$yP+2.0}] [colx MC3 7] [expr {$xe+0.2}] 0.8
v2 $xe [expr {$yP+2.0}]; stack $xe [pady MC3 t] 1 3 h; vw m3 $xe [expr {$yP+2.0}] [pady MC3 t]
# nbu: MB1's drains to MB2's diode
set xb [expr {[colx MB2 3]+0.6}]
hw m2 [expr {$yN+0.8}] [colx MB2 3] [expr {$xb+0.2}] 0.8
stack $xb [pady MB2 t] 1 3 h
trunk [lindex $yt 4] [list [list [near P nbu 1e9] [dict get $lvP nbu] 2] [list $xb [expr {$yN+0.8}] 2]]
vw m3 $xb [expr {$yN+0.8}] [pady MB2 t]
# ncu: MC1's drains to MC2's diode
set xd [expr {[colx MC2 1]+0.8}]
stack [fgx MC2 0] [pady MC2 t] 1 3 h
hw m3 [pady MC2 t] [fgx MC2 0] $xd 0.4
trunk [lindex $yt 5] [list [list [near P ncu 1e9] [dict get $lvP ncu] 2] [list $xd $yN 2]]
# nqu: MQ1's drains to MQ2's and MQ3's gates, in the channel above the well
set yc {}; for {set i 0} {$i < 14} {incr i} {lappend yc [expr {$ych + 0.8*$i}]}
set xq [colx MQ2 4]
trunk [lindex $yc 0] [list [list [near P nqu 1e9] [dict get $lvP nqu] 2] [list $xq [pady MQ2 t] 1]]

# band: resistors on a common bottom edge, the filter strips first
proc rh {n} {expr {[seglen $n] - 0.16 + 4.32}}
# each filter strip under its own MIM column (the field's columns are 37 um apart)
set xF [expr {$nx1 + 2.0 + 16.93}]
set lines {RFNB NB CFNB RFNQ NQ CFNQ RFNC NC CFNC RFPC PC CFPC RFPQ PQ CFPQ RFPB PB CFPB}
set k 0
foreach {n net c} $lines {
  set xs($n) [expr {$xF + 37.0*$k}]
  res $n $RW($n) $RL($n) $RN($n) [expr {$xs($n) - ($n eq "RFPB" ? 14.0 : 12.0)}] [expr {$yR0 + [rh $n]/2}] b
  incr k
}
# RB over M2's sources between the NC and PC strips
set xRB [near N rs [expr {([lindex [t2 RFNC] 0] + [lindex [t1 RFPC] 0])/2}]]
res RB $RW(RB) $RL(RB) $RN(RB) $xRB [expr {$yR0 + [rh RB]/2}] b
# RPC and RQ4 over the well between the PQ and PB strips (VDD ends down to the ring)
set xr [expr {[lindex [t2 RFPQ] 0] + 4.0}]
res RPC $RW(RPC) $RL(RPC) $RN(RPC) $xr [expr {$yR0 + [rh RPC]/2}] b
set xr [expr {[lindex [t2 RPC] 0] + 5.0}]
res RQ4 $RW(RQ4) $RL(RQ4) $RN(RQ4) $xr [expr {$yR0 + [rh RQ4]/2}] b
if {$xr + 3.0 > [lindex [t1 RFPB] 0]} {error "RQ4 meets RFPB"}
# the rest right of the field, over the small NMOS
set xr [expr {max($xF + 37.0*5 + 20.0, $xNend + 3.0)}]
foreach n {RNC RQ5 RQ2 RQ3} {
  res $n $RW($n) $RL($n) $RN($n) $xr [expr {$yR0 + [rh $n]/2}] b
  set xr [expr {[lindex [t2 $n] 0] + 5.0}]
}
set xBand $xr
set ytapR [expr {$yR0 + [rh RFNC] + 1.5}]

# supply ends: VDD ends down to the ring, VSS ends up to the tap row over the band
foreach n {RPC RQ4} {lassign [t1 $n] xa ya; vw m1 $xa $yr2 $ya 0.5}
foreach n {RB RQ2 RQ3 RNC} {lassign [t2 $n] xa ya; vw m1 $xa $ya $ytapR 0.5}

# the resistors' device ends
# rs: RB straight down to M2's sources
lassign [head RB t1] xa ya
v2 $xa [dict get $lvN rs]; vw m3 $xa [dict get $lvN rs] $ya
# pcu: RFPC down to MC4's drains
lassign [head RFPC t1] xa ya
set xc [near N pcu $xa]
trunk [lindex $yc 1] [list [list $xa $ya 3] [list $xc [dict get $lvN pcu] 2]]
# nbu, nqu, ncu: filter strips down to the n2 strip's drains
set i 2
foreach {n net} {RFNB nbu RFNQ nqu RFNC ncu} {
  lassign [head $n t1] xa ya
  trunk [lindex $yc $i] [list [list $xa $ya 3] [list [near P $net $xa] [dict get $lvP $net] 2]]
  incr i
}
# pqu: RFPQ to MQ7's drains, MQ4's gate and MQ3's drains
lassign [head RFPQ t1] xa ya
set xp [colx MQ7 1]
trunk [lindex $yc 5] [list [list $xa $ya 3] [list $xp [expr {$yP-2.5}] 2]]
trunk [lindex $yt 6] [list [list $xp [expr {$yP-2.5}] 3] [list [expr {[colx MQ4 0]-0.9}] [pady MQ4 b] 1] [list [colx MQ3 3] [expr {$yN+0.5}] 2]]
# pbu: RFPB to MB4's diode and MB5's drain
lassign [head RFPB t1] xa ya
set xp [expr {[colx MB4 1]+0.6}]
hw m2 $yP [colx MB4 1] [expr {$xp+0.2}] 0.8
v2 $xp $yP; stack $xp [pady MB4 t] 1 3 h; vw m3 $xp $yP [pady MB4 t]
trunk [lindex $yc 6] [list [list $xa $ya 3] [list $xp [pady MB4 t] 3]]
# the two drops sit closer than m3 spacing: one bar between them
hw m3 [lindex $yc 6] $xa $xp 0.5
trunk [lindex $yt 7] [list [list $xp $yP 3] [list [expr {[colx MB5 1]+0.8}] $yN 2]]
# rpc and SQ4: RPC and RQ4 heads above, down to MC3's and MQ4's sources
lassign [head RPC t2] xa ya
trunk [lindex $yc 7] [list [list $xa $ya 3] [list [colx MC3 0] [expr {$yP-2.0}] 2]]
lassign [head RQ4 t2 1.5] xa ya
trunk [lindex $yc 8] [list [list $xa $ya 3] [list [colx MQ4 0] [expr {$yP-2.5}] 2]]
# rnc, dq2, SQ2, SQ3 down to the small NMOS
lassign [head RNC t1] xa ya
trunk [lindex $yc 9] [list [list $xa $ya 3] [list [expr {[colx MC2 0]-0.8}] $yN 2]]
lassign [head RQ5 t1] xa ya
trunk [lindex $yc 10] [list [list $xa $ya 3] [list [colx MQ2 1] [expr {$yN+0.5}] 2]]
lassign [head RQ2 t1] xa ya
trunk [lindex $yc 11] [list [list $xa $ya 3] [list [colx MQ2 0] [expr {$yN-0.5}] 2]]
lassign [head RQ3 t1] xa ya
vw m3 $xa [expr {$yN-0.5}] $ya; v2 $xa [expr {$yN-0.5}]
hw m2 [expr {$yN-0.5}] [colx MQ3 4] $xa 0.4
# RQ5's upper end is nqu: over to MQ2's gate trunk
lassign [head RQ5 t2 1.6] xa ya
vw m3 $xa $ya [lindex $yc 0]; v3 $xa [lindex $yc 0]
hw m4 [lindex $yc 0] $xq $xa

# the MIM field over the band: six columns of six 30 um units, each with its own plates
set ny 6
set yC [expr {$ytapR + 2.0 + 96.2}]
set yJ [expr {$yC - 95.8}]
set yV [expr {$yC + 95.8}]
set yTop [expr {$yC + 98.0}]
set xo1 [expr {$nx1 - 3.0}]
set xo2 [expr {max($xBand, $xNend + 2.0)}]
set k 0
foreach {r net c} $lines {
  set xk [expr {$xF + 37.0*$k}]
  mim $c 30 30 1 $ny $xk $yC
  lassign [head $r t2] xa ya
  pin $net m3 $xa [expr {$ya + 1.0}]
  vw m3 $xa $ya $yJ
  if {[string index $net 0] eq "N"} {
    # top plate (the line) from its stub below the column; bottom plate (VSS) up the left edge
    v3 $xa $yJ
    hw m4 $yJ $xa [expr {$xk-0.73}] 0.6
    vw m4 [expr {$xk-0.73}] [expr {$yJ-0.3}] [expr {$yC-94.6}] 0.52
    rect m3 [expr {$xk-16.93}] [expr {$yC-80.0}] [expr {$xk-15.93}] $yTop
    stack [expr {$xk-16.43}] $yTop 1 3 h
  } else {
    # bottom plate (the line) down the left edge; top plate (VDD) from its stub above to the rail
    hw m3 $yJ $xa [expr {$xk-16.43}] 0.6
    rect m3 [expr {$xk-16.93}] [expr {$yJ-0.3}] [expr {$xk-15.93}] [expr {$yC-80.0}]
    vw m4 [expr {$xk-0.73}] [expr {$yC+94.6}] [expr {$yV+0.3}] 0.52
    stack [expr {$xk-0.73}] $yV 2 4
  }
  incr k
}
# VDD rail over the field, down the left side to the ring
hw m2 $yV [expr {$nx1-0.2}] [expr {$xF + 37.0*5}] 0.6
v2 $nx1 $yV; vw m3 $nx1 $yr2 $yV; stack $nx1 $yr2 1 3 h
# NC to MB5's gate, PC to MQ7's gate
set xg [expr {[colx MB5 1]+1.7}]
hw m1 [pady MB5 t] [fgx MB5 0] $xg 0.23
lassign [t2 RFNC] xa ya
trunk [lindex $yc 12] [list [list $xa $ya 3] [list $xg [pady MB5 t] 1]]
set xg [expr {[colx MQ7 $NF(MQ7)]+0.7}]
hw m1 [pady MQ7 t] [fgx MQ7 7] $xg 0.23
lassign [t2 RFPC] xa ya
trunk [lindex $yc 13] [list [list $xa $ya 3] [list $xg [pady MQ7 t] 1]]

# substrate: guard ring and tap rows
ring p $xo1 0.0 $xo2 $yTop
tap p h $ytapN $xo1 $xo2 0.35
tap p h $ytapR $xo1 $xo2 0.35
pin VSS m1 [expr {$xo1+0.15}] [expr {$yTop/2}]

finish
puts "lynqor_bias: [f [expr {$xo2-$xo1+0.41}]] x [f [expr {$yTop+0.41}]] um"
