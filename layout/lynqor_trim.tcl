# lynqor_trim: the units and the half-scale as one array of MNT's finger in nine strips, one a
# series position j (0 at the switches, 8 on VSS). Strip j holds MU0_j..MU4_j (1, 2, 4, 8, 16
# fingers) and one finger of each of MH0..MH3, in groups mirrored about the strip's centre:
#   E 4(8) S 3(4) S 2(2) S 1(1) S MH0,MH1 S 0(1) S MH2,MH3 S 1(1) S 2(2) S 3(4) S 4(8) E
# (E an end finger, S a separator: dummies, gate on VSS, typed out by scripts/trimgen.py).
# Centroid: in x every bit has as many fingers left of the centre as right at mirrored places, bit 0
# at the centre, and the half-scale two fingers each side; in y every bit has 2^k fingers and the
# half-scale four in each of the nine strips. So each bit's and the half-scale's centroid is the
# array's centre.
# Wiring: each group's columns alternate between nodes j and j+1, so node j+1 lies on the same
# columns in strips j and j+1 and is joined there by metal 3; one metal 2 strap a bit in the gap
# joins the bit's left and right groups. The half-scale's nets run down the array on metal 3; the
# strings' bottoms (node 9) and MH3's sources meet on one VSS strap under strip 8, which lands on
# the ring at one place, beside the VSS pin. The switches stand right of the array's top.
# sizes, as in xschem/lynqor_trim.dev: mos {L W nf} (W total); MU is the unit finger
array set size {
  MU {0.5 4 1}
  MH {0.5 36 9}
  MS {0.15 0.42 1}
}

source layout/lynqor_lib.tcl
set top lynqor_trim

begin
sizes
if {$L(MH) != $L(MU) || $w(MH) != $w(MU)} {error "MH must be MU's finger"}

set SERIES 9
set groups {{4 8} {3 4} {2 2} {1 1} {HL 2} {0 1} {HR 2} {1 1} {2 2} {3 4} {4 8}}
array set half {HL {HD H1 H2} HR {H2 H3 VSS}}
# columns of strip j: {net kind}, kind u (unit, with bit and node) or h (half-scale) or e (end)
proc strip {j} {
  set cols {}; set dummies {0}; set f 1
  foreach g $::groups {
    lassign $g k n
    for {set r 0} {$r <= $n} {incr r} {
      if {[info exists ::half($k)]} {
        lappend cols [list [lindex $::half($k) $r] h]
      } else {
        set m [expr {$j + ($r + $j) % 2}]
        lappend cols [list [expr {$m == $::SERIES ? "VSS" : "T${k}_$m"}] u $k $m]
      }
    }
    set f [expr {$f + $n}]
    lappend dummies $f
    incr f
  }
  set cols [concat [list [list [lindex $cols 0 0] e]] $cols [list [list [lindex $cols end 0] e]]]
  return [list $cols $dummies]
}
set nf [expr {[llength [lindex [strip 0] 0]] - 1}]
set active {}
set dummies [lindex [strip 0] 1]
for {set k 0} {$k < $nf} {incr k} {if {$k ni $dummies} {lappend active $k}}

# stack heights on a column, by its parity: adjacent columns' metal 3 pads never share a height
proc band {c kind} {
  set even [expr {$c % 2 == 0}]
  switch $kind {t {expr {$even ? 1.6 : 0.8}} b {expr {$even ? -1.6 : -0.8}} h {expr {$even ? 0.0 : 0.8}}}
}

set RP 8.55
set ry [expr {$w(MU)/2 + 0.275}]
for {set j 0} {$j < $SERIES} {incr j} {
  set y($j) [expr {-$j*$RP}]
  mos R$j nfet_01v8_lvt $L(MU) $w(MU) $nf 0.0 $y($j)
  gvia R$j t $active
  gvia R$j b $dummies
}
set xl [expr {[colx R0 0] - 1.5}]
set xnb [expr {[colx R0 $nf] + 0.8}]
set ytop [expr {$y(0) + $ry}]
set ybot [expr {$y(8) - $ry}]
proc gap {j k} {expr {$::y($j) - $::ry - 0.8*$k}}
proc topstrap {k} {expr {$::ytop + 0.8*($k+1)}}
set yvss [expr {$ybot - 0.8}]
set yh2 [expr {$ybot - 1.6}]

# columns: links between strips, straps in the gaps, the half-scale's nets down the array
set cols0 [lindex [strip 0] 0]
for {set c 0} {$c <= $nf} {incr c} {
  set x [colx R0 $c]
  lassign [lindex $cols0 $c] net kind
  if {$kind eq "h"} {
    for {set j 0} {$j < $SERIES} {incr j} {stack $x [expr {$y($j) + [band $c h]}] 1 3}
    set y1 [expr {$y(0) + [band $c h]}]; set y2 [expr {$y(8) + [band $c h]}]
    if {$net eq "HD"} {set y1 [topstrap 5]}
    if {$net eq "VSS"} {set y2 $yvss; v2 $x $yvss}
    if {$net eq "H2"} {set y2 $yh2; v2 $x $yh2}
    vw m3 $x $y1 $y2 0.3
    if {$net eq "HD"} {pin HD m3 $x [expr {$y1-0.2}]}
  }
}
for {set j 0} {$j < $SERIES} {incr j} {
  set cols [lindex [strip $j] 0]
  set span [dict create]
  for {set c 0} {$c <= $nf} {incr c} {
    set col [lindex $cols $c]
    set x [colx R$j $c]
    if {[lindex $col 1] eq "e"} {
      # end finger: its outer column to its neighbour
      set cn [expr {$c == 0 ? 1 : $nf - 1}]
      hw m1 $y($j) $x [colx R$j $cn] 0.3
      continue
    }
    if {[lindex $col 1] ne "u"} continue
    lassign $col net kind k m
    if {$m == $j} {
      set ya [expr {$y($j) + [band $c t]}]
      stack $x $ya 1 3
      # node 0: up to its bit's strap over the strips
      if {$j == 0} {vw m3 $x $ya [topstrap $k] 0.3; v2 $x [topstrap $k]; dict lappend span top$k $x}
    } else {
      set ya [expr {$y($j) + [band $c b]}]
      stack $x $ya 1 3
      if {$j == $SERIES - 1} {
        vw m3 $x $ya $yvss 0.3; v2 $x $yvss
      } else {
        vw m3 $x $ya [expr {$y([expr {$j+1}]) + [band $c t]}] 0.3
        if {$k > 0} {v2 $x [gap $j $k]; dict lappend span g$k $x}
      }
    }
  }
  # straps: each bit's node j+1 across its left and right groups (node 0 to the switches)
  for {set k 1} {$k < 5 && $j < $SERIES - 1} {incr k} {
    set xs [dict get $span g$k]
    hw m2 [gap $j $k] [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {[tcl::mathfunc::max {*}$xs]+0.2}]
  }
  if {$j == 0} {set span0 $span}
  # gate rails: NB to the trunk on the right, the dummies' VSS to the ring on the left
  hw m2 [pady R$j t] [colx R$j $nf] $xnb
  v2 $xnb [pady R$j t]
  hw m2 [pady R$j b] $xl [colx R$j 0]
  v1 $xl [pady R$j b] h
}
vw m3 $xnb [pady R0 t] [pady R8 t]
pin NB m3 $xnb [expr {($y(0)+$y(1))/2}]
# strings' bottoms and MH3's sources: one strap, one landing on the ring
hw m2 $yvss $xl [expr {[colx R8 [expr {$nf-1}]]+0.2}]
v1 $xl $yvss h
set hx {}
for {set c 0} {$c <= $nf} {incr c} {if {[lindex $cols0 $c 0] eq "H2"} {lappend hx [colx R0 $c]}}
hw m2 $yh2 [expr {[lindex $hx 0]-0.2}] [expr {[lindex $hx 1]+0.2}]

# switches right of the array's top: TN on one strap, each source down to its bit's strap
set ysw [expr {[topstrap 4] + 0.8 + 1.8 + 0.4}]
set xs0 [expr {$xnb + 1.6}]
for {set k 0} {$k < 5} {incr k} {
  set x [expr {$xs0 + 1.6*$k}]
  mos MS$k nfet_01v8 $L(MS) $w(MS) $NF(MS) $x $ysw botc 0
  set xa [colx MS$k 0]; set xb [colx MS$k 1]
  vw m1 $xa $ysw [expr {$ysw-1.0}] 0.23
  v1 $xa [expr {$ysw-1.0}]
  vw m1 $xb $ysw [expr {$ysw-1.8}] 0.23
  stack $xb [expr {$ysw-1.8}] 1 3
  vw m3 $xb [expr {$ysw-1.8}] [topstrap $k] 0.3
  v2 $xb [topstrap $k]
  set xs [dict get $span0 top$k]
  hw m2 [topstrap $k] [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$xb+0.2}]
  grail MS$k t "" [expr {[fgx MS$k 0] + 0.5}]
  pin TRIM$k m1 [expr {[fgx MS$k 0] + 0.3}] [pady MS$k t]
}
hw m2 [expr {$ysw-1.0}] [expr {[colx MS0 0]-0.2}] [expr {[colx MS4 0]+0.2}]
pin TN m2 [expr {[colx MS2 0]+0.8}] [expr {$ysw-1.0}]

# substrate guard ring on VSS
set xr [expr {[colx MS4 1] + 1.5}]
set yo1 [expr {$yh2 - 1.2}]
set yo2 [expr {[pady MS0 t] + 1.2}]
ring p $xl $yo1 $xr $yo2
# substrate tap rows across the gaps, for latch-up (N-diff within 15 um of a p tap); the strings'
# current returns on the strap under strip 8 alone
for {set j 0} {$j < $SERIES - 1} {incr j} {tap p h [expr {$y($j) - $RP/2}] $xl $xr 0.6}
pin VSS m1 [expr {$xl+0.15}] [expr {$yvss+0.6}]

finish
puts "lynqor_trim: [f [expr {$xr-$xl+0.41}]] x [f [expr {$yo2-$yo1+0.41}]] um"
