# lynqor: the front end as one macro. The six drawn blocks as subcells: the core at the IN (west)
# edge with the Z buffer, the output buffer and the trim beside it in the upper row; the blocks
# that hold the MIM arrays (vref, turned upside down so that its ports face the core, and bias) as
# a field of their own in the lower row. Each block's port is taken where the block leaves its
# net free of metal above (a via stack to metal 4 or 5); metal 5 runs north-south, metal 4
# east-west, so no wire crosses a MIM array on metal 3 or 4 (review R33). VDD and VSS are metal 5
# bands across every block and joins between the rows; the script prints each strap's resistance
# (Magic's sheet resistance and the kit's contact resistance) for spice/lynqor.spice, and YR's
# wire from R_Z's head to the return's M1 and M2 (review R30).
# Coordinates are the macro's, in um; each block's port as "block x y" in that block's own.

source layout/lynqor_lib.tcl
set top lynqor
addpath build/layout
begin

# placement: cell, orientation, origin; the gaps: a 22 um channel between the rows for the bias
# lines (metal 4), a 30 um strip at the west edge for their way up, 16 um between vref and bias
set place {
  xvref lynqor_vref v 42.085 215.45
  xcore lynqor_core 0 35.085 239.405
  xbias lynqor_bias 0 495.56 2.205
  xzbuf lynqor_zbuf 0 127.9 262.0
  xobuf lynqor_obuf 0 163.1 255.0
  xtrim lynqor_trim 0 240.3 313.15
}
foreach {name cell o x y} $place {
  load $top
  box values 0 0 0 0
  getcell $cell $o child 0 0 parent [f $x]um [f $y]um
  identify $name
  set org($name) [list $x $y [expr {$o eq "v" ? -1 : 1}]]
}
set W 782.8; set H 329.3
# a point of a block, in the macro
proc at {blk x y} {
  lassign $::org(x$blk) ox oy s
  list [expr {$ox + $x}] [expr {$oy + $s*$y}]
}

# a figure that a block's script wrote (lib's note)
proc readnote {name} {set f [open build/layout/$name.txt]; set v [string trim [read $f]]; close $f; return $v}

# stacks: from metal k at (x, y) up to metal 4 or 5 (lib's v1..v3, v4)
proc up {x y from to} {
  for {set k $from} {$k < $to} {incr k} {
    switch $k {1 {v1 $x $y h} 2 {v2 $x $y} 3 {v3 $x $y} 4 {v4 $x $y}}
  }
}
# a wire of width w through the points x0 y0 x1 y1 ...: each leg runs on past its ends by w/2,
# so that the corners are square
proc path {layer w args} {
  set h [expr {$w/2.0}]
  for {set i 0} {$i+3 < [llength $args]} {incr i 2} {
    lassign [lrange $args $i [expr {$i+3}]] x0 y0 x1 y1
    rect $layer [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
  }
}
proc upat {blk x y from to} {lassign [at $blk $x $y] X Y; up $X $Y $from $to; list $X $Y}

# straps: a rectangle of metal, its resistance along dir (x or y) from Magic's sheet resistance
array set rsq {m4 0.047 m5 0.029}
proc strap {name layer x1 y1 x2 y2 dir} {
  rect $layer $x1 $y1 $x2 $y2
  set l [expr {$dir eq "x" ? abs($x2-$x1) : abs($y2-$y1)}]
  set w [expr {$dir eq "x" ? abs($y2-$y1) : abs($x2-$x1)}]
  set r [expr {$::rsq($layer) * $l / $w}]
  set ::R($name) $r
  puts [format "strap %-10s %s %7.2f x %6.2f um  %.4f ohm" $name $layer $l $w $r]
  return $r
}
# a supply tap: via arrays from a block's metal-1 (or 3) line up to metal 5 along the line, the
# line (x1..x2, y1..y2) as wide as its metal; its resistance, printed, is the arrays' in series
proc tap {name from x1 y1 x2 y2 {to 4}} {
  set r 0.0
  set v [expr {$x2-$x1 < $y2-$y1}]
  for {set k $from} {$k <= $to} {incr k} {
    # each array lies inside the line less its metal's enclosure; the last one (via4) needs
    # 1.18 um of metal 4 across
    set e [lindex {x 0.03 0.045 0.03 0} $k]
    if {$k < 4} {
      set a [list [expr {$x1+($v?$e:0)}] [expr {$y1+($v?0:$e)}] [expr {$x2-($v?$e:0)}] [expr {$y2-($v?0:$e)}]]
    } else {
      set cx [expr {($x1+$x2)/2}]; set cy [expr {($y1+$y2)/2}]
      set a [expr {$v ? [list [expr {$cx-0.59}] $y1 [expr {$cx+0.59}] $y2] : [list $x1 [expr {$cy-0.59}] $x2 [expr {$cy+0.59}]]}]
    }
    set r [expr {$r + [plate $k {*}$a]}]
  }
  set ::R($name) $r
  puts [format "tap   %-10s via%d..%d along %6.2f um  %.4f ohm" $name $from $to [expr {max($x2-$x1,$y2-$y1)}] $r]
}
# a port at the macro's edge: a label over the wire's end, its direction and use for the LEF
proc edge {net layer x1 y1 x2 y2 {class input} {use signal}} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $net FreeSans 0.3 0 0 0 c $layer
  port make
  port class $class
  port use $use
}

# --- signal path ---
# IN: the core's X (its m3 trunk) on metal 4 to the west edge
lassign [upat core 13.13 32.6 3 4] xX yX
hw m4 $yX 0 $xX 0.5
edge IN m4 0 [expr {$yX-0.25}] 0.5 [expr {$yX+0.25}]
# G to GC inside the core: metal 4 under the core's NQ strap
lassign [upat core 0.625 27.8 3 4] xG yG
lassign [upat core 54.61 21.06 3 4] xGC yGC
path m4 0.4 $xG $yG $xG $yGC $xGC $yGC
# Z to the Z buffer, ZB to the output buffer, on metal 4
lassign [upat core 60.445 22.6 3 4] xZ yZ
lassign [upat zbuf 6.1 0.0 3 4] xZ2 yZ2
hw m4 $yZ $xZ $xZ2 0.5
lassign [upat zbuf -0.475 -7.0 3 4] xB yB
lassign [upat obuf 6.71 0.0 3 4] xB2 yB2
hw m4 $yB $xB $xB2 0.5
# OUT: the output buffer's m3 trunk straight up to the north edge
lassign [at obuf -0.49 8.25] xO yO
vw m3 $xO $yO $H 0.5
edge OUT m3 [expr {$xO-0.25}] [expr {$H-0.5}] [expr {$xO+0.25}] $H output

# --- YR: R_Z's head (core, up to its metal-4 plate) to the return's M1 and M2 (vref, their m2
# strap), one metal-5 bar; the resistances summed with the core's part (build/layout/yr_core.txt;
# the core's plate reaches yr_plate.txt above the head's centre)
lassign [at core 60.44 1.08] xh yh
set a [list [expr {$xh-1.48}] [expr {$yh-0.88}] [expr {$xh+1.48}] [expr {$yh+[readnote yr_plate]+0.03}]]
set ryr [plate 4 {*}$a]
lassign [at vref 47.4 7.0] xs1 ys
lassign [at vref 76.4 7.0] xs2 ys
set b [list $xs1 [expr {$ys-0.45}] $xs2 [expr {$ys+0.45}]]
set ryr [expr {$ryr + [plate 2 {*}$b] + [plate 3 {*}$b]}]
set c [list $xs1 [expr {$ys-0.59}] $xs2 [expr {$ys+0.59}]]
set ryr [expr {$ryr + [plate 4 {*}$c]}]
strap yr_bar m5 [expr {$xs1-0.21}] [expr {$ys-0.8}] [expr {$xh+1.69}] [expr {[lindex $a 3]+0.21}] y
set ryr [expr {$ryr + [readnote yr_core] + $R(yr_bar)}]
note yr_wire [format %.3f $ryr]

# --- Y: the vref's divider output (its m3 trunk) straight up to the core's Y trunk, metal 5
lassign [upat vref 6.93 53.5 3 5] xY1 yY1
lassign [upat core 13.93 40.0 3 5] xY2 yY2
vw m5 $xY1 $yY1 $yY2 1.6

# --- bias lines: from the bias's row of line heads west on metal 5 (south of the field's
# straps), up the west strip on metal 5, east along the channel on metal 4, up on metal 5 to each
# block's port. Per line: head (bias x y, from metal), track y over the field, column x in the
# west strip, track y in the channel
set lines {
  NB 14.375 106.8 3 101.0 21.0 228.6
  NQ 51.375 106.8 3 97.8 17.8 220.6
  NC 93.355 101.8 3 94.6 14.6 218.6
  PC 130.355 101.8 3 91.4 11.4 224.6
  PQ 162.375 106.8 3 88.2 8.2 222.6
  PB 197.375 106.8 3 85.0 5.0 226.6
}
foreach {net bx by k ty cx chy} $lines {
  lassign [upat bias $bx $by $k 5] x y
  path m5 1.6 $x $y $x $ty $cx $ty $cx $chy
  v4 $cx $chy
  set chan($net) [list $cx $chy]
}
# a line's drop from its channel track to a port (metal 5 up from the track), and the track's
# metal 4 from the west strip to its farthest drop
proc drop {net x y from} {
  lassign $::chan($net) cx chy
  up $x $y $from 5
  v4 $x $chy
  vw m5 $x $chy $y 1.6
  lappend ::far($net) $x
}
lassign [at core -0.455 7.1] x y;   drop NC $x $y 3
lassign [at core 41.4 24.585] x y;  drop NQ $x $y 4
lassign [at core 33.9 30.755] x y;  drop NB $x $y 1
lassign [at core 49.265 46.33] x y; drop PQ $x $y 1
lassign [at core 69.12 34.31] x y;  drop PC $x $y 1
lassign [at obuf -13.1 13.635] x y; drop PB $x $y 1
lassign [at zbuf -3.9 -11.32] x y;  drop NB $x $y 1
lassign [at trim 19.365 -63.15] x y; drop NB $x $y 3
# NB down to the vref's NB strap (metal 4), west of YR's bar
lassign [at vref 37.915 11.995] xv yv
v4 $xv $yv
v4 $xv [lindex $chan(NB) 1]
vw m5 $xv $yv [lindex $chan(NB) 1] 1.6
foreach {net bx by k ty cx chy} $lines {
  hw m4 $chy $cx [tcl::mathfunc::max {*}$far($net)] 0.6
}

# --- trim: TN and HD to the core on metal 4 over the upper row; TRIM4..0 up to the north edge
lassign [at trim 20.53 8.375] x1 yT
set xT [expr {$x1 - 0.93}]
hw m2 $yT $xT $x1 0.3
up $xT $yT 2 4
lassign [upat core 14.89 66.5 3 4] xT2 yT2
path m4 0.4 $xT $yT $xT2 $yT $xT2 $yT2
lassign [upat trim -2.77 3.85 3 4] xH yH
lassign [upat core 21.515 26.4 3 4] xH2 yH2
path m4 0.4 $xH $yH $xH2 $yH $xH2 $yH2
foreach bit {0 1 2 3 4} {
  lassign [upat trim [expr {21.145 + 1.6*$bit}] 9.76 1 4] x y
  vw m4 $x $y $H 0.4
  edge TRIM$bit m4 [expr {$x-0.2}] [expr {$H-0.5}] [expr {$x+0.2}] $H
}

# --- supplies: metal-5 bands. Upper row: VDD over the core's VDD ring sides, VSS over its VSS
# ring, both from the west edge (the pins); the Z and output buffers' VSS on metal-4 stubs under
# the VDD band. Lower row: VDD and VSS bands over the vref and bias, fed by one join each; the
# joins pass the channel over its metal-4 lines
set yD1 291.0; set yD2 309.0; set yS1 311.0
set xJD1 188.0; set xJD2 216.0; set xJS1 274.0; set xJS2 300.0
set yBD1 120.0; set yBD2 168.0; set yBS1 172.0; set yBS2 203.0
set xBD 138.0; set xBS 228.0
edge VDD m5 0 $yD1 1.0 $yD2 inout power
# VSS enters at the north edge between the buffers, where its band splits the current east and west
edge VSS m5 [expr {[lindex [at obuf 22.7 0] 0]-10.0}] [expr {$H-1.0}] [expr {[lindex [at obuf 22.7 0] 0]+10.0}] $H inout ground

# core: VDD on both ring sides under the VDD band, VSS on its left side and top under the VSS band
lassign [at core -3.085 51.3] x1 y1; lassign [at core -2.675 69.8] x2 y2
tap core_vdd_w 1 $x1 [expr {$yD1+0.6}] $x2 [expr {$yD2-0.6}]
lassign [at core 74.025 51.3] x1 y1; lassign [at core 74.435 69.8] x2 y2
tap core_vdd_e 1 $x1 [expr {$yD1+0.6}] $x2 [expr {$yD2-0.6}]
lassign [at core -5.085 0] x1 y1; lassign [at core -4.675 0] x2 y2
tap core_vss_w 1 $x1 [expr {$yS1+0.8}] $x2 [expr {$H-2.6}]
lassign [at core 12.0 87.47] x1 y1; lassign [at core 78.0 87.88] x2 y2
tap core_vss_n 1 $x1 $y1 $x2 $y2
# Z buffer: VDD on its n ring's top (metal-5 stub from the band), VSS on its ring's east side
lassign [at zbuf -4.2 5.06] x1 y1; lassign [at zbuf 4.2 5.47] x2 y2
tap zbuf_vdd 1 $x1 $y1 $x2 $y2
strap zbuf_vdd_s m5 [expr {$x1-0.21}] [expr {$y1-0.2}] [expr {$x2+0.21}] $yD1 y
# the Z buffer's VSS ring (east side and top) and the output buffer's west side to metal 4, one
# metal-4 strap over them up to the VSS band, under the VDD band
lassign [at zbuf 9.5 -5.0] x1 y1; lassign [at zbuf 9.905 7.68] x2 y2
tap zbuf_vss_e 1 $x1 $y1 $x2 $y2 3
lassign [at zbuf -9.4 7.27] x3 y3; lassign [at zbuf 9.905 7.68] x4 y4
tap zbuf_vss_n 1 $x3 $y3 $x4 $y4 3
set R(zbuf_vss) [rpar $R(zbuf_vss_e) $R(zbuf_vss_n)]
lassign [at obuf -21.12 3.5] x5 y5; lassign [at obuf -20.71 24.0] x6 y6
tap obuf_vss_w 1 $x5 $y5 $x6 $y6 3
rect m4 [expr {$x1-1.0}] [expr {$y1-0.04}] [expr {$x6+0.2}] [expr {$y3}]
strap zbuf_vss_s m4 [expr {$x3-0.2}] [expr {$y3-0.3}] [expr {$x6+0.2}] [expr {$yS1+4.0}] y
set a [list [expr {$x3-0.2}] [expr {$yS1+0.3}] [expr {$x6+0.2}] [expr {$yS1+3.7}]]
set R(zbuf_vss_s) [expr {$R(zbuf_vss_s) + [plate 4 {*}$a]}]
# output buffer: VDD on its ring's top (the band reaches down over it), VSS on its east side
# (in two parts either side of OUT's metal-3 trunk)
lassign [at obuf -17.0 25.18] x1 y1; lassign [at obuf -3.0 25.58] x2 y2
tap obuf_vdd_w 1 $x1 $y1 $x2 $y2
lassign [at obuf 1.5 25.18] x3 y1; lassign [at obuf 17.0 25.58] x4 y2
tap obuf_vdd_e 1 $x3 $y1 $x4 $y2
set R(obuf_vdd) [rpar $R(obuf_vdd_w) $R(obuf_vdd_e)]
strap obuf_vdd_s m5 [expr {$x1-0.21}] [expr {$y1-0.2}] [expr {$x4+0.21}] $yD1 y
lassign [at obuf 20.71 -8.0] x1 y1; lassign [at obuf 21.12 26.3] x2 y2
tap obuf_vss 1 $x1 $y1 $x2 $y2
strap obuf_vss_s m4 [expr {$x1-3.0}] [expr {$y2-1.0}] [expr {$x1+13.0}] [expr {$yS1+4.0}] y
set a [list [expr {$x1-3.0}] [expr {$yS1+0.3}] [expr {$x1+13.0}] [expr {$yS1+3.7}]]
set R(obuf_vss_s) [expr {$R(obuf_vss_s) + [plate 4 {*}$a]}]
# trim: VSS on its ring's east side under the VSS band
lassign [at trim 28.9 -1.7] x1 y1; lassign [at trim 29.31 10.7] x2 y2
tap trim_vss 1 $x1 $y1 $x2 $y2

# bands of the upper row, from the west edge to the joins
strap vdd_a1 m5 0 $yD1 [lindex [at core -2.88 0] 0] $yD2 x
strap vdd_a2 m5 [lindex [at core -2.88 0] 0] $yD1 [lindex [at core 74.23 0] 0] $yD2 x
strap vdd_a3 m5 [lindex [at core 74.23 0] 0] $yD1 [lindex [at zbuf 0 0] 0] $yD2 x
strap vdd_a4 m5 [lindex [at zbuf 0 0] 0] $yD1 [lindex [at obuf 0 0] 0] $yD2 x
strap vdd_a5 m5 [lindex [at obuf 0 0] 0] $yD1 $xJD2 $yD2 x
rect m5 0 $yS1 [lindex [at core -4.88 0] 0] $H
strap vss_a2 m5 [lindex [at core -4.88 0] 0] $yS1 [lindex [at core 45.0 0] 0] $H x
strap vss_a3 m5 [lindex [at core 45.0 0] 0] $yS1 [lindex [at zbuf 11.5 0] 0] $H x
strap vss_a4 m5 [lindex [at zbuf 11.5 0] 0] $yS1 [lindex [at obuf 22.7 0] 0] $H x
strap vss_a5 m5 [lindex [at obuf 22.7 0] 0] $yS1 [lindex [at trim 29.1 0] 0] $H x
strap vss_a6 m5 [lindex [at trim 29.1 0] 0] $yS1 $xJS2 $H x
# the joins, down to the lower row's bands
strap vdd_j m5 $xJD1 [expr {($yBD1+$yBD2)/2}] $xJD2 $yD1 y
rect m5 $xJD1 $yBD1 $xJD2 [expr {($yBD1+$yBD2)/2}]
strap vss_j m5 $xJS1 [expr {($yBS1+$yBS2)/2}] $xJS2 $yS1 y
rect m5 $xJS1 $yBS1 $xJS2 [expr {($yBS1+$yBS2)/2}]
# lower row: the vref's VDD trunk (m3) and VSS lines (m4 beside its MIM columns), the bias's VDD
# trunk (m3) and VSS lines (m4)
lassign [at vref 98.05 47.5] x1 y1; lassign [at vref 98.45 0] x2 y2
tap vref_vdd 3 $x1 [expr {$yBD1+0.6}] $x2 [expr {$yBD2-0.6}]
strap vdd_b1 m5 $xBD $yBD1 $xJD1 $yBD2 x
set rs {}
foreach lx {199.21 232.27 265.33 298.39 331.45 364.51 397.57 430.63} {
  lassign [at vref $lx 0] x1 y1
  tap vref_vss_$lx 4 [expr {$x1-0.06}] [expr {$yBS1+1.0}] [expr {$x1+0.58}] [expr {$yBS2-1.6}]
  lappend rs $R(vref_vss_$lx)
}
set R(vref_vss) [rpar {*}$rs]
lassign [at bias -1.05 0] x1 y1; lassign [at bias -0.66 0] x2 y2
tap bias_vdd 3 $x1 [expr {$yBD1+0.6}] $x2 [expr {$yBD2-0.6}]
set rs {}
foreach lx {33.48 70.48 107.48} {
  lassign [at bias $lx 0] x1 y1
  tap bias_vss_$lx 4 [expr {$x1-0.06}] [expr {$yBS1+0.6}] [expr {$x1+0.58}] [expr {$yBS2-0.6}]
  lappend rs $R(bias_vss_$lx)
}
set R(bias_vss) [rpar {*}$rs]
strap vdd_b2 m5 $xJD2 $yBD1 [lindex [at bias -0.86 0] 0] $yBD2 x
rect m5 $xBS $yBS1 $xJS1 $yBS2
strap vss_b2 m5 $xJS2 $yBS1 [lindex [at bias 70.48 0] 0] $yBS2 x
rect m5 [lindex [at bias 70.48 0] 0] $yBS1 [expr {$W-2.0}] $yBS2
rect m5 [lindex [at bias -0.86 0] 0] $yBD1 [expr {$W-2.0}] $yBD2

# the straps' resistances for spice/lynqor.spice
set out [open build/layout/straps.txt w]
foreach n [lsort [array names R]] {
  if {[regexp {_[0-9.]+$} $n] || $n in {obuf_vdd_w obuf_vdd_e zbuf_vss_e zbuf_vss_n}} continue
  puts $out [format "%s %.4f" $n $R($n)]
}
close $out

# the macro's outline for the LEF: the edges that the ports reach
property FIXED_BBOX "0 0 [expr {int(round($W/0.005))}] [expr {int(round($H/0.005))}]"

# write the top alone (its blocks are written by their own scripts), and the GDS of all
file mkdir build/layout
cd build/layout
load $top
save $top
gds write $top.gds
# the LEF: CLASS BLOCK, each port's metal at the edge, the rest of each metal an obstruction
lef write $top -hide
cd ../..
puts "lynqor: [f $W] x [f $H] um, [f [expr {$W*$H}]] um2; YR's wire $ryr ohm"
