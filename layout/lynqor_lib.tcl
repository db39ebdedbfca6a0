# Shared by every block's script in layout/: sizes, wires, vias, pins, the kit's devices placed by
# their centre, source/drain straps, tap lines and rings, res_high_po segments, MIM arrays, and the
# start and end of a cell. Each script sets ::top, its size table and ::parallel, then sources this.
# Lengths are in um; every proc works in the cell that ::top names.

set parallel {}

# the size table: mos {L W nf} (W total), res {W L segments}, anything else {W L}
proc sizes {} {
  foreach n [array names ::size] {
    lassign $::size($n) a b c
    if {[string index $n 0] eq "M"} {
      set ::L($n) $a; set ::W($n) $b; set ::NF($n) $c; set ::w($n) [expr {double($b)/$c}]
    } else {
      set ::RW($n) $a; set ::RL($n) $b; set ::RN($n) $c
    }
  }
}

# open a new cell named ::top
proc begin {} {
  cellname rename (UNNAMED) $::top
  load $::top
  snap internal
}

# write the cell and its subcells to build/layout/, and the GDS
proc finish {} {
  file mkdir build/layout
  cd build/layout
  load $::top
  select top cell
  writeall force
  gds write $::top.gds
  cd ../..
}

# an isolated well's junction, which Magic does not extract: printed, and written to
# build/layout/NAME.txt for spice/lynqor_wells.spice (tests/test_wells.py compares them)
proc well {name area perim} {
  set a [format %.2f $area]; set p [format %.2f $perim]
  puts "$name: area $a um2, perimeter $p um"
  file mkdir build/layout
  set out [open build/layout/$name.txt w]
  puts $out "area $a perim $p"
  close $out
}

# a figure that another script reads: printed, and written to build/layout/NAME.txt
proc note {name text} {
  puts "$name: $text"
  file mkdir build/layout
  set out [open build/layout/$name.txt w]
  puts $out $text
  close $out
}

# helpers (um)
proc f {v} {format %.3f $v}
proc rect {layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
proc hw {layer y x1 x2 {h 0.4}} {rect $layer [expr {min($x1,$x2)}] [expr {$y-$h/2}] [expr {max($x1,$x2)}] [expr {$y+$h/2}]}
proc vw {layer x y1 y2 {w 0.4}} {rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}]}
proc cbox {layer x y a b} {rect $layer [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]}
# vias: o = v when the lower metal runs in y, h when it runs in x
proc v1 {x y {o v}} {
  if {$o eq "v"} {cbox m1 $x $y 0.13 0.16; cbox m2 $x $y 0.16 0.13} else {cbox m1 $x $y 0.16 0.13; cbox m2 $x $y 0.13 0.16}
  cbox via1 $x $y 0.13 0.13
}
proc v2 {x y} {cbox m2 $x $y 0.185 0.14; cbox m3 $x $y 0.25 0.25; cbox via2 $x $y 0.14 0.14}
proc v3 {x y} {cbox m3 $x $y 0.19 0.2; cbox m4 $x $y 0.2 0.2; cbox via3 $x $y 0.16 0.16}
# via4: metal 4 and 5 pads
proc v4 {x y} {cbox m4 $x $y 0.59 0.59; cbox m5 $x $y 0.8 0.8; cbox via4 $x $y 0.59 0.59}
# an array of vias k (metal k to k+1) over a rectangle, each metal a little past it; Magic cuts it
# into the kit's squares. Returns the array's resistance (rcuts). cuts k: how many cuts the kit's
# spacing places there (squares-grid of the technology: border, size, space)
array set ::via_grow {1 {0.03 0.03} 2 {0.045 0.11} 3 {0.03 0.04} 4 {0 0.21}}
array set ::via_grid {1 {0.055 0.15 0.17 4.5} 2 {0.04 0.2 0.2 3.41} 3 {0.06 0.2 0.2 3.41} 4 {0.19 0.8 0.8 0.38}}
proc plate {k x1 y1 x2 y2} {
  lassign $::via_grow($k) a b
  rect m$k [expr {$x1-$a}] [expr {$y1-$a}] [expr {$x2+$a}] [expr {$y2+$a}]
  rect m[expr {$k+1}] [expr {$x1-$b}] [expr {$y1-$b}] [expr {$x2+$b}] [expr {$y2+$b}]
  rect [lindex {x via1 via2 via3 via4} $k] $x1 $y1 $x2 $y2
  rcuts $k $x1 $y1 $x2 $y2
}
proc cuts {k x1 y1 x2 y2} {
  lassign $::via_grid($k) b c s
  set nx [expr {int(floor(($x2-$x1-2*$b+$s)/($c+$s) + 1e-6))}]
  set ny [expr {int(floor(($y2-$y1-2*$b+$s)/($c+$s) + 1e-6))}]
  expr {$nx*$ny}
}
# resistance of plate k's cuts in parallel (the technology's contact resistance)
proc rcuts {k x1 y1 x2 y2} {expr {[lindex $::via_grid($k) 3] / [cuts $k $x1 $y1 $x2 $y2]}}
# resistances in parallel
proc rpar {args} {
  set g 0.0
  foreach r $args {set g [expr {$g + 1.0/$r}]}
  expr {1.0/$g}
}
proc stack {x y from to {o v}} {
  for {set k $from} {$k < $to} {incr k} {
    switch $k {1 {v1 $x $y $o} 2 {v2 $x $y} 3 {v3 $x $y}}
  }
}
proc pin {net layer x y} {
  box values [f $x]um [f $y]um [f $x]um [f $y]um
  label $net FreeSans 0.3 0 0 0 c $layer
  port make
}

# devices
proc place {cell name x y} {
  load $::top
  box values 0 0 0 0
  getcell $cell child 0 0 parent [f $x]um [f $y]um
  identify $name
}
# mos strip centred at (x, y); per-finger width w
# extra: pcell options, e.g. viasrc/viadrn coverage (drains are the even columns)
proc mos {name model L w nf x y args} {
  set c [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $L nf $nf guard 0 topc 1 botc 1 full_metal 1 {*}$args]
  place $c $name $x $y
  set ::dev($name) [list $x $y $w $L $nf [pitch $L]]
}
# finger pitch; the kit stretches gates under 0.185 um
proc pitch {L} {expr {max($L, 0.185) + 0.29}}
proc g {name k} {lindex $::dev($name) $k}
proc colx {n j} {expr {[g $n 0] + ($j - [g $n 4]/2.0) * [g $n 5]}}
proc fgx {n k} {expr {[g $n 0] + ($k - ([g $n 4]-1)/2.0) * [g $n 5]}}
proc pady {n s} {expr {[g $n 1] + ($s eq "t" ? 1 : -1) * ([g $n 2]/2.0 + 0.275)}}
proc padw {n} {expr {max([g $n 3] - 0.16, 0.17) + 0.12}}
proc span {n} {expr {[g $n 4] * [g $n 5] + 0.29}}
# source/drain: nets per column (- for none), y of each net's m2 strap
proc sd {n nets levels {h 0.8}} {
  set lo [dict create]; set hi [dict create]
  set j 0
  foreach net $nets {
    set x [colx $n $j]
    if {$net ne "-"} {
      if {![dict exists $lo $net]} {dict set lo $net $x}
      dict set hi $net $x
    }
    incr j
  }
  foreach net [dict keys $lo] {
    hw m2 [dict get $levels $net] [expr {[dict get $lo $net]-0.2}] [expr {[dict get $hi $net]+0.2}] $h
  }
  set j 0
  foreach net $nets {
    if {$net ne "-"} {v1 [colx $n $j] [dict get $levels $net]}
    incr j
  }
}
# gate pads of one side joined by an m1 rail
proc grail {n s {x1 ""} {x2 ""}} {
  set a [expr {[fgx $n 0] - [padw $n]/2}]; set b [expr {[fgx $n [expr {[g $n 4]-1}]] + [padw $n]/2}]
  if {$x1 ne ""} {set a [expr {min($a,$x1)}]}
  if {$x2 ne ""} {set b [expr {max($b,$x2)}]}
  hw m1 [pady $n $s] $a $b 0.23
}
# gate pads of the listed fingers up to an m2 rail (two-gate strips)
proc gvia {n s fingers {x1 ""} {x2 ""}} {
  set a [expr {[colx $n 0]}]; set b [colx $n [g $n 4]]
  if {$x1 ne ""} {set a [expr {min($a,$x1)}]}
  if {$x2 ne ""} {set b [expr {max($b,$x2)}]}
  hw m2 [pady $n $s] $a $b 0.4
  foreach k $fingers {v1 [fgx $n $k] [pady $n $s] h}
}
# tap line: kind p or n, horizontal (h) or vertical (v), centre line c from a to b
proc tap {kind o c a b {e 0.12}} {
  set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set k [expr {$kind eq "p" ? "psc" : "nsc"}]
  if {$o eq "h"} {
    rect $d $a [expr {$c-0.205}] $b [expr {$c+0.205}]
    rect $k [expr {$a+$e}] [expr {$c-0.085}] [expr {$b-$e}] [expr {$c+0.085}]
    rect li $a [expr {$c-0.205}] $b [expr {$c+0.205}]
    rect mcon [expr {$a+$e}] [expr {$c-0.085}] [expr {$b-$e}] [expr {$c+0.085}]
    rect m1 $a [expr {$c-0.205}] $b [expr {$c+0.205}]
  } else {
    rect $d [expr {$c-0.205}] $a [expr {$c+0.205}] $b
    rect $k [expr {$c-0.085}] [expr {$a+$e}] [expr {$c+0.085}] [expr {$b-$e}]
    rect li [expr {$c-0.205}] $a [expr {$c+0.205}] $b
    rect mcon [expr {$c-0.085}] [expr {$a+$e}] [expr {$c+0.085}] [expr {$b-$e}]
    rect m1 [expr {$c-0.205}] $a [expr {$c+0.205}] $b
  }
}
proc ring {kind x1 y1 x2 y2} {
  tap $kind h $y1 $x1 $x2; tap $kind h $y2 $x1 $x2
  tap $kind v $x1 $y1 $y2 0.3; tap $kind v $x2 $y1 $y2 0.3
}
# vertical res_high_po, segments in series, segment 0 centred at x; cell centre at y
# t1 at the end e (t or b) of segment 0, t2 at the far end of the last
proc seglen {name} {expr {$name in $::parallel ? double($::RL($name)) : double($::RL($name))/$::RN($name)}}
proc res {name w L n x y e} {
  set par [expr {$name in $::parallel}]
  set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] w $w l [seglen $name] nx $n guard 0 snake 0]
  place $c $name $x $y
  select cell $name
  set bb [box values]
  set bw [expr {([lindex $bb 2]-[lindex $bb 0])*0.005}]; set bh [expr {([lindex $bb 3]-[lindex $bb 1])*0.005}]
  set rp [expr {$n > 1 ? ($bw - $w)/($n-1) : 0}]
  move e [f [expr {($n-1)*$rp/2.0}]]um
  set yp [expr {$bh/2 - 1.08}]
  set s1 [expr {$e eq "t" ? 1 : -1}]
  if {$par} {
    hw m1 [expr {$y + $yp}] $x [expr {$x+($n-1)*$rp}] 0.6
    hw m1 [expr {$y - $yp}] $x [expr {$x+($n-1)*$rp}] 0.6
    set ::dev($name) [list [list $x [expr {$y+$s1*$yp}]] [list $x [expr {$y-$s1*$yp}]] $bh $rp]
    return
  }
  for {set k 0} {$k < $n-1} {incr k} {
    set s [expr {(($k % 2 == 0) == ($e eq "t")) ? -1 : 1}]
    hw m1 [expr {$y + $s*$yp}] [expr {$x+$k*$rp}] [expr {$x+($k+1)*$rp}] 0.6
  }
  set s2 [expr {($n % 2 == 0) ? $s1 : -$s1}]
  set ::dev($name) [list [list $x [expr {$y+$s1*$yp}]] [list [expr {$x+($n-1)*$rp}] [expr {$y+$s2*$yp}]] $bh $rp]
}
proc t1 {n} {lindex $::dev($n) 0}
proc t2 {n} {lindex $::dev($n) 1}

# a gate strip's gate: the pads of both sides joined on the right on m1, out on m2 at y to x2, up
# to m3 there with the pin NET on it
proc gateout {n y x2 net} {
  set xg [expr {[colx $n [g $n 4]] + 0.6}]
  grail $n t "" $xg; grail $n b "" $xg
  vw m1 $xg [pady $n b] [pady $n t] 0.23
  v1 $xg $y
  hw m2 $y $xg $x2
  v2 $x2 $y
  vw m3 $x2 [expr {$y-0.6}] [expr {$y+0.6}]
  pin $net m3 $x2 [expr {$y+0.45}]
}

# an isolated p-well's body ring (p taps) around a device strip of half width hxs and finger width
# w: its half sizes hx hy
proc isoring {hxs w} {list [expr {$hxs + 1.5}] [expr {$w/2 + 0.44 + 0.8}]}
# the deep n-well's half size around a body ring's half size h
proc isodnw {h} {expr {$h + 0.205 + 0.6 + 1.03}}

# an isolated p-well on deep n-well centred at (x, y), its body ring (p taps) at half sizes hx hy:
# the deep n-well, the n-well frame and its n tap ring (the caller ties it to VDD), the p-well
# inside; the p-well's junction printed as NAME (`well`). Returns the deep n-well's, the frame's
# and the n ring's half sizes: dx dy ox oy tr tt
proc isowell {name x y hx hy} {
  ring p [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
  set dx [isodnw $hx]; set dy [isodnw $hy]
  rect dnwell [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
  set ix [expr {$dx-1.03}]; set iy [expr {$dy-1.03}]
  set ox [expr {$dx+0.4}]; set oy [expr {$dy+0.4}]
  rect nwell [expr {$x-$ox}] [expr {$y-$oy}] [expr {$x+$ox}] [expr {$y-$iy}]
  rect nwell [expr {$x-$ox}] [expr {$y+$iy}] [expr {$x+$ox}] [expr {$y+$oy}]
  rect nwell [expr {$x-$ox}] [expr {$y-$iy}] [expr {$x-$ix}] [expr {$y+$iy}]
  rect nwell [expr {$x+$ix}] [expr {$y-$iy}] [expr {$x+$ox}] [expr {$y+$iy}]
  rect pwell [expr {$x-$ix}] [expr {$y-$iy}] [expr {$x+$ix}] [expr {$y+$iy}]
  set tr [expr {$dx-0.31}]; set tt [expr {$dy-0.31}]
  ring n [expr {$x-$tr}] [expr {$y-$tt}] [expr {$x+$tr}] [expr {$y+$tt}]
  well $name [expr {4*$ix*$iy}] [expr {4*($ix+$iy)}]
  return [list $dx $dy $ox $oy $tr $tt]
}

# cap_mim_m3_1 array of nx by ny units of w x l um (at most 30), centred at (x, y): plates joined in
# the array by the PCell, bottom plate on metal 3, top plate on metal 4
proc mim {name w l nx ny x y} {
  set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny]
  place $c $name $x $y
  select cell $name
  set bb [box values]
  set ::dev($name) [list [expr {[lindex $bb 0]*0.005}] [expr {[lindex $bb 1]*0.005}] \
    [expr {[lindex $bb 2]*0.005}] [expr {[lindex $bb 3]*0.005}]]
}
