# core.tcl: the Tokbiq filter core (cells/core.spice), drawn from the kit's Magic device
# generators (ihp-sg13g2-*.tcl). Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/core.gds (layout/gdsfix.py then adds the rppd EXTBlock and joins the
# ThickGateOx of neighbouring devices).
#
# Floorplan (bottom to top), and why:
#   row 0  NMOS of the three OTRAs and the two followers: one p-substrate row, each device in
#          its own substrate guard ring (latch-up ties within a few um of every N+ region)
#   row 1  PMOS of the same: an n-well guard ring each, on vdda (the OTRA input quad's on
#          their own sources)
#   row 2  the passives. Every rppd: the 48.5 um filter units interdigitated string by string
#          (Rin R4 R3 R5 R2 R1 and the ladder's, one unit of each in turn, so a gradient moves
#          all ratios alike), a dummy unit at each end; the short units (Rs, R5's end piece,
#          the CM-loop zero and nulling resistors) in rows of their own length beside them.
#          Then the MIM capacitors: each OTRA's 2 pF (four 18.25 um cells) and Miller cc, the
#          followers' cc, and the LP ladder's 16 unit cells (clp = 12 in two rows of 6,
#          clp/3 = 4 beside them)
#   row 3  the trim-array switches under their own arrays: one CMOS gate per branch, each
#          array's PMOS in one n-well on its port nw, and the branch's off-state short. Their gate
#          contacts are below, so drains and sources go up into the channel under the array
#          and a branch node never leaves it. (With the gates on top, each branch node ran down
#          to the channel below, along a side trunk and back up: the branch tracks lay side by
#          side for hundreds of um, and that coupling, which counts only between a branch on
#          and one off, made the code's steps in f0 uneven: 5.8 and 9.3 kHz at codes 11 to 13,
#          tt, extraction; now 8.3 and 7.5.)
#   row 4  the three trim arrays C1, C2, Cx: 69 unit cells each in a common-centroid map
#          (branch units placed in point-symmetric pairs outward from the centre), a ring
#          of shorted dummy cells round each
# Wiring: every device pin goes straight up on Metal2 or down on Metal4 (lifted through a
# Via2 and a Via3 where it sits) to a horizontal Metal3 track of its net in the channel
# above or below its row, so the straps from the two rows of a channel never meet; tracks
# whose spans do not overlap share a lane. A net found in more than one channel also gets a
# vertical Metal4 trunk in a spine at the side of the core nearer its pins, with a Via3 where
# each of its tracks meets it. Supplies get 1.2 um tracks and trunks.
# Ports are labelled on their Metal3 tracks in this top cell.

set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $outdir
cd $outdir
# a device cell of a former run on disk would be read back under its name and drawn over
foreach f [glob -nocomplain *.mag] { file delete $f }
drc off
snap internal

# ---------------------------------------------------------------- primitives
proc rect {layer x1 y1 x2 y2} {
  box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}
proc via {type x y {s 0.15}} { rect $type [expr {$x-$s}] [expr {$y-$s}] [expr {$x+$s}] [expr {$y+$s}] }
proc snap5 {v} { return [expr {round($v*200.0)/200.0}] }

# One device cell from a kit generator; returns {cell bbox labels}. Cells are cached by
# their parameters, so every unit of a kind is the same cell.
proc gen {type params} {
  global G
  set key "$type $params"
  if {[info exists G($key)]} { return $G($key) }
  set name "${type}_[incr G(n)]"
  set p [dict merge [sg13g2::${type}_defaults] $params]
  catch {set p [sg13g2::${type}_check $p]}
  load $name -silent
  sg13g2::${type}_draw $p
  select top cell
  set bb [box values]
  set labs {}
  set i [port first]
  while {$i >= 0} {
    findlabel [port $i name]
    set b [box values]
    dict set labs [port $i name] [list [lindex $b 0] [lindex $b 1]]
    set i [port $i next]
  }
  set G($key) [list $name $bb $labs]
  return $G($key)
}

# ---------------------------------------------------------------- row items
# Each item proc returns {cell width height pins}, pins = list of {dx dy dir layer net}
# relative to the item's lower-left corner; cell "" means the item draws itself later
# (arrays and MIM caps, through their "draw" procedure).

# A MOS with the gate contacts on top: gates go up, drains, sources and the guard ring down.
# flip 1: the gate contacts below, gates down and drains and sources up (the trim switches,
# whose branch nodes thus meet their array in the channel between them).
proc mos {type w l nf d g s b {flip 0}} {
  set par [list w $w l $l nf $nf guard 1 topc [expr {!$flip}] botc $flip]
  # with no gate contact at one end, the generator's implant stops 0.22 um short of the gate's
  # end there (pSD.i, pSD.j): a guard ring set 1.2 um out leaves room for it
  lappend par set_y_to_guard 1.2
  lassign [gen $type $par] cell bb labs
  lassign $bb x1 y1 x2 y2
  if {$nf == 1} {
    set x0 [lindex [dict get $labs D] 0]; set pitch [expr {[lindex [dict get $labs S] 0] - $x0}]
    set yg [lindex [dict get $labs G] 1]
  } else {
    set x0 [lindex [dict get $labs D0] 0]; set pitch [expr {[lindex [dict get $labs S1] 0] - $x0}]
    set yg [lindex [dict get $labs G0] 1]
  }
  set yb [lindex [dict get $labs B] 1]
  set sd [expr {$flip ? "up" : "down"}]; set gd [expr {$flip ? "down" : "up"}]
  set pins {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend pins [list [expr {$x0 + $i*$pitch - $x1}] [expr {-$y1}] $sd m2 [expr {$i % 2 ? $s : $d}]]
  }
  for {set i 0} {$i < $nf} {incr i} {
    lappend pins [list [expr {$x0 + ($i+0.5)*$pitch - $x1}] [expr {$yg - $y1}] $gd [expr {$flip ? "m2g" : "m2"}] $g]
  }
  # bulk: a via on the guard ring's lower left corner, clear of the drain/source straps
  lappend pins [list [expr {$x0 - 0.51 - $x1}] [expr {$yb - $y1}] down m2v1 $b]
  return [list $cell [expr {$x2-$x1}] [expr {$y2-$y1}] $pins]
}
proc nmos {w l nf d g s {b vss}} { mos sg13_hv_nmos $w $l $nf $d $g $s $b }
proc pmos {w l nf d g s {b vdda}} { mos sg13_hv_pmos $w $l $nf $d $g $s $b }

# A row of rppd units of one length in one guard ring (bar 0: CntB.h1). ends = list of
# {top bottom} nets; a dummy unit is {vss vss}.
proc res {l ends} {
  lassign [gen rppd [list w 2 l $l nx [llength $ends] bar 0]] cell bb labs
  lassign $bb x1 y1 x2 y2
  set pins {}
  set i 0
  set sfx [expr {[llength $ends] > 1 ? "_" : ""}]
  foreach e $ends {
    if {$sfx ne ""} { set j $i } else { set j "" }
    lassign [dict get $labs R1$sfx$j] xa ya
    lassign [dict get $labs R2$sfx$j] xb yb
    lappend pins [list [expr {$xa-$x1}] [expr {$ya-$y1}] up m2 [lindex $e 0]]
    lappend pins [list [expr {$xb-$x1}] [expr {$yb-$y1}] down m2 [lindex $e 1]]
    incr i
  }
  set yr [lindex [dict get $labs B] 1]
  set xr [expr {[lindex [dict get $labs R2[expr {$sfx ne "" ? "_0" : ""}]] 0] - 1.56}]
  lappend pins [list [expr {$xr-$x1}] [expr {$yr-$y1}] down m2v1 vss]
  return [list $cell [expr {$x2-$x1}] [expr {$y2-$y1}] $pins]
}

# ---------------------------------------------------------------- MIM unit-cell arrays
# map: list of strings, top row first; each character one cell: "." a dummy (both plates on
# vss through its own TopVia1), any other character a unit whose bottom plate goes to the net
# bot($ch) and top plate to the net top. Every column runs one Metal4 track per net it needs
# under the cells; each cell drops a Via4 from a Metal5 tab in the gap below it onto its
# track. Top plates are joined by TopMetal1 bars between like neighbours and come down once
# per column through a TopVia1 on a Metal5 island below the column's lowest unit.
set GAP 2.6
proc cells {s map top bots} {
  global GAP
  lassign [gen cap_cmim [list w $s l $s]] cell bb labs
  set m5 [expr {[lindex $bb 2] - [lindex $bb 0]}]
  set pitch [expr {$m5 + $GAP}]
  set rows [llength $map]; set cols [string length [lindex $map 0]]
  set nets [lsort -unique [dict values $bots]]
  set trk [lsort -unique [concat $nets [list $top vss]]]
  set trk [concat [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $trk $top] vss] [list $top vss]]
  set pins {}
  for {set c 0} {$c < $cols} {incr c} {
    set used {}
    foreach line $map { set ch [string index $line $c]
      if {$ch eq "."} { lappend used vss } else { lappend used [dict get $bots $ch] $top } }
    set k 0
    foreach n $trk {
      if {$n in $used} {
        lappend pins [list [expr {$c*$pitch + $m5/2 + ($k - 3.5)*1.0}] 0 down m4 $n]
      }
      incr k
    }
  }
  return [list "" [expr {$cols*$pitch - $GAP}] [expr {$rows*$pitch - $GAP + 1.4}] $pins \
          [list drawcells $cell $m5 $pitch $map $top $bots $trk]]
}
proc drawcells {x0 y0 cell m5 pitch map top bots trk} {
  global GAP
  set rows [llength $map]; set cols [string length [lindex $map 0]]
  set yb0 [expr {$y0 + 1.4}]
  set isl [expr {$m5/2 - 0.6}]
  proc cx {x0 m5 pitch c} { expr {$x0 + $c*$pitch + $m5/2} }
  for {set r 0} {$r < $rows} {incr r} {
    set line [lindex $map [expr {$rows-1-$r}]]
    for {set c 0} {$c < $cols} {incr c} {
      set ch [string index $line $c]
      set x [expr {$x0 + $c*$pitch}]; set y [expr {$yb0 + $r*$pitch}]
      set xc [expr {$x + $m5/2}]; set yc [expr {$y + $m5/2}]
      place $cell $x $y
      if {$ch eq "."} {
        # dummy: TopMetal1 stub and TopVia1 onto a Metal5 tab that also drops to vss
        set xs [expr {$xc + ([lsearch $trk vss] - 3.5)*1.0}]; set xv [expr {$xs - 1.0}]
        rect metal5 [expr {$xv-0.45}] [expr {$y-1.3}] [expr {$xs+0.2}] $y
        rect metal6 [expr {$xv-0.82}] [expr {$y-1.48}] [expr {$xv+0.82}] [expr {$y+2}]
        via via5 $xv [expr {$y-0.85}] 0.31
        via via4 $xs [expr {$y-0.85}]
        continue
      }
      set n [dict get $bots $ch]
      set xt [expr {$xc + ([lsearch $trk $n] - 3.5)*1.0}]
      rect metal5 [expr {$xt-0.25}] [expr {$y-1.3}] [expr {$xt+0.25}] $y
      via via4 $xt [expr {$y-0.85}]
      # TopMetal1 bars to the like neighbours on the right and above
      set right [string index $line [expr {$c+1}]]
      if {$c+1 < $cols && $right ne "."} {
        rect metal6 [expr {$xc}] [expr {$yc-1}] [expr {$xc+$pitch}] [expr {$yc+1}]
      }
      set up [expr {$r+1 < $rows ? [string index [lindex $map [expr {$rows-2-$r}]] $c] : "."}]
      if {$up ne "."} {
        rect metal6 [expr {$xc-1}] [expr {$yc}] [expr {$xc+1}] [expr {$yc+$pitch}]
      }
      # the column's lowest unit brings the top plates down
      set below [expr {$r > 0 ? [string index [lindex $map [expr {$rows-$r}]] $c] : "."}]
      if {$below eq "."} {
        set xv [expr {$xc + ([lsearch $trk $top] - 3.5)*1.0}]
        rect metal5 [expr {$xv-0.41}] [expr {$y-1.3}] [expr {$xv+0.41}] [expr {$y-0.5}]
        rect metal6 [expr {$xv-0.82}] [expr {$y-1.48}] [expr {$xv+0.82}] [expr {$y+2}]
        via via5 $xv [expr {$y-0.85}] 0.31
        via via4 $xv [expr {$y-0.85}]
      }
    }
  }
  # the column tracks under the cells, from the top row down to the array's lower edge
  set ytop [expr {$yb0 + ($rows-1)*$pitch}]
  for {set c 0} {$c < $cols} {incr c} {
    set used {}
    foreach line $map { set ch [string index $line $c]
      if {$ch eq "."} { lappend used vss } else { lappend used [dict get $bots $ch] $top } }
    set k 0
    foreach n $trk {
      set x [expr {$x0 + $c*$pitch + $m5/2 + ($k-3.5)*1.0}]
      if {$n in $used} { rect metal4 [expr {$x-0.15}] $y0 [expr {$x+0.15}] $ytop }
      incr k
    }
  }
}

# A single MIM capacitor: a unit array of one cell, no dummies.
proc cap {s top bot} { cells $s [list a] $top [dict create a $bot] }

# The common-centroid map of a 5-bit array: 9 x 8 inner cells, filled from the centre out by
# point-symmetric pairs: bit 0 (one cell, its mirror a dummy), bit 1, 2, 3, 4, then the fixed
# 38; the last pair is dummies; a ring of dummies round it.
proc ccmap {} {
  set R 8; set C 9
  set slots {}
  for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} {
    set dr [expr {$r - ($R-1)/2.0}]; set dc [expr {$c - ($C-1)/2.0}]
    if {$dr < 0 || ($dr == 0 && $dc < 0)} continue
    lappend slots [list [expr {$dr*$dr + $dc*$dc + 0.001*atan2($dr,$dc)}] $r $c]
  } }
  set slots [lsort -real -index 0 $slots]
  set order {0 . 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
  for {set i 0} {$i < 8} {incr i} { lappend order 4 4 }
  for {set i 0} {$i < 19} {incr i} { lappend order f f }
  lappend order . .
  set g [lrepeat $R [lrepeat $C .]]
  set k 0
  foreach s $slots {
    lassign $s d r c
    lset g $r $c [lindex $order $k]; lset g [expr {$R-1-$r}] [expr {$C-1-$c}] [lindex $order [expr {$k+1}]]
    incr k 2
  }
  set map [list [string repeat . [expr {$C+2}]]]
  foreach row $g { lappend map ".[join $row {}]." }
  lappend map [string repeat . [expr {$C+2}]]
  return $map
}
proc carray {pre cn top bot} {
  set cu [expr {$cn*0.6/31}]
  set su [expr {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*$cu))/3e-15}]
  set s [snap5 $su]
  cells $s [ccmap] $top [dict create f ${pre}_nf 4 ${pre}_n4 3 ${pre}_n3 2 ${pre}_n2 1 ${pre}_n1 0 ${pre}_n0]
}
# the switches of one array: one CMOS gate of 1.5 um fingers per branch (2^i fingers), and the
# branch's off-state short (1u/0.45u NMOS to top). The array's PMOS stand in one n-well on its
# port nw (cells/carray.spice: the higher-lying of top and bot): being of one height, they are
# set so that neighbours share a side of their guard rings (the generator's n+ tap ring is
# 0.3 um wide, 0.62 um inside its n-well's edge, so cells overlap by 1.54 um), and the wells
# merge. The NMOS follow, each in its own substrate ring.
proc switches {pre top bot nw} {
  set p [list [mos sg13_hv_pmos 1.5 0.45 38 ${pre}_nf vss $bot $nw 1]]
  set n [list [mos sg13_hv_nmos 1.5 0.45 38 ${pre}_nf vdda $bot vss 1]]
  foreach i {4 3 2 1 0} {
    set nf [expr {1 << $i}]
    lappend p [list gap -3.54] [mos sg13_hv_pmos 1.5 0.45 $nf ${pre}_n$i kb$i $bot $nw 1]
    lappend n [mos sg13_hv_nmos 1.5 0.45 $nf ${pre}_n$i k$i $bot vss 1]
    lappend n [mos sg13_hv_nmos 1 0.45 1 ${pre}_n$i kb$i $top vss 1]
  }
  return [concat $p $n]
}

# ---------------------------------------------------------------- placing and wiring
proc place {cell x y} {
  box values 0 0 0 0
  getcell $cell
  set i "I[incr ::NI]"
  identify $i
  select clear
  select cell $i
  lassign [box values] x1 y1
  move [expr {$x - $x1}]um [expr {$y - $y1}]um
  select clear
}
set NI 0
set WIDE {vdda vss}
proc tw {n} { expr {$n in $::WIDE ? 0.6 : 0.15} }
proc tp {n} { expr {$n in $::WIDE ? 2.0 : 0.6} }

# rows: list of {name items}; an item {cell w h pins ?draw?}, or {gap W}.
# Channel c lies below row c and holds one Metal3 track for each net of the up pins of row c-1
# and the down pins of row c. Up pins rise on Metal2; down pins drop on Metal4 (a device pin is
# lifted through a Via2 and a Via3 where it sits), so the straps from above and below never
# meet. Tracks whose spans do not overlap share a lane.
proc build {rows x0 y0 ports} {
  set nr [llength $rows]
  for {set r 0} {$r < $nr} {incr r} {
    set x 0; set h 0; set pins($r) {}; set put($r) {}
    foreach it [lindex $rows $r 1] {
      if {[lindex $it 0] eq "gap"} { set x [expr {$x + [lindex $it 1]}]; continue }
      lassign $it cell w hh pp draw
      foreach p $pp { lassign $p dx dy dir lay net; lappend pins($r) [list [expr {$x+$dx}] $dy $dir $lay $net] }
      lappend put($r) [list $cell $x $draw]
      set x [expr {$x + $w + 2.0}]
      set h [expr {max($h,$hh)}]
    }
    set hgt($r) $h
    set wid($r) $x
  }
  # the channel of each pin, and the nets that need a trunk (found in more than one channel)
  for {set r 0} {$r < $nr} {incr r} {
    foreach p $pins($r) {
      set c [expr {[lindex $p 2] eq "up" ? $r+1 : $r}]
      lappend xs($c,[lindex $p 4]) [lindex $p 0]
      dict lappend chans([lindex $p 4]) $c 1
    }
  }
  # two spines, one at each side: a net's trunk goes to the side nearer the middle of its pins
  set wrow 0
  for {set r 0} {$r < $nr} {incr r} { set wrow [expr {max($wrow, $wid($r))}] }
  set trunks {}; set left {}; set right {}
  foreach n [lsort [array names chans]] {
    if {[dict size $chans($n)] < 2} continue
    lappend trunks $n
    set all {}
    foreach k [array names xs "*,$n"] { set all [concat $all $xs($k)] }
    set mid [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
    if {$mid < $wrow / 2.0} { lappend left $n } else { lappend right $n }
  }
  set xt $x0
  foreach n $left { set xt [expr {$xt + [tp $n]/2}]; set tx($n) $xt; set xt [expr {$xt + [tp $n]/2}] }
  set xr [expr {$xt + 3.0}]
  set xt [expr {$xr + $wrow + 3.0}]
  foreach n $right { set xt [expr {$xt + [tp $n]/2}]; set tx($n) $xt; set xt [expr {$xt + [tp $n]/2}] }
  # lanes: left-edge packing of the tracks' spans in each channel, supplies in lanes of their own
  for {set c 0} {$c <= $nr} {incr c} {
    set spans {}
    foreach k [array names xs "$c,*"] {
      set n [lindex [split $k ,] 1]
      set xa [expr {$xr + [tcl::mathfunc::min {*}$xs($k)] - 0.3}]
      set xb [expr {$xr + [tcl::mathfunc::max {*}$xs($k)] + 0.3}]
      if {[info exists tx($n)]} {
        set xa [expr {min($xa, $tx($n) - [tw $n])}]; set xb [expr {max($xb, $tx($n) + [tw $n])}]
      }
      set span($c,$n) [list $xa $xb]
      lappend spans [list $xa $xb $n]
    }
    set lanes {}
    foreach sp [lsort -real -index 0 $spans] {
      lassign $sp xa xb n
      set wide [expr {$n in $::WIDE}]
      set l 0
      foreach ln $lanes {
        lassign $ln end lw
        if {$lw == $wide && $end + 0.8 < $xa} break
        incr l
      }
      if {$l == [llength $lanes]} { lappend lanes [list $xb $wide] } else { lset lanes $l [list $xb $wide] }
      set lane($c,$n) $l
    }
    set y 1.0; set k 0
    foreach ln $lanes { set p [expr {[lindex $ln 1] ? 2.0 : 0.6}]; set ly($c,$k) [expr {$y + $p/2}]; set y [expr {$y + $p}]; incr k }
    set ch($c) [expr {$y + 1.0}]
  }
  # rows and channels from the bottom up
  set y $y0
  for {set c 0} {$c <= $nr} {incr c} {
    set cy($c) $y
    set y [expr {$y + $ch($c)}]
    if {$c < $nr} { set ry($c) $y; set y [expr {$y + $hgt($c)}] }
  }
  foreach k [array names lane] { lassign [split $k ,] c n; set ty($k) [expr {$cy($c) + $ly($c,$lane($k))}] }
  # devices and straps
  for {set r 0} {$r < $nr} {incr r} {
    foreach p $put($r) {
      lassign $p cell x draw
      if {$cell ne ""} { place $cell [expr {$xr + $x}] $ry($r) }
      if {$draw ne ""} { [lindex $draw 0] [expr {$xr + $x}] $ry($r) {*}[lrange $draw 1 end] }
    }
    foreach p $pins($r) {
      lassign $p dx dy dir lay n
      set px [expr {$xr + $dx}]; set py [expr {$ry($r) + $dy}]
      set c [expr {$dir eq "up" ? $r+1 : $r}]
      set t $ty($c,$n)
      if {$lay eq "m2v1"} { via via1 $px $py }
      if {$dir eq "up"} {
        rect metal2 [expr {$px-0.1}] $py [expr {$px+0.1}] $t; via via2 $px $t
      } else {
        if {$lay eq "m2g"} {
          # a gate contact's lift stands just below its 0.29 um Metal2, away from the diffusion:
          # the drain and source stripes lie half a finger pitch (0.415 um) beside the contact,
          # too near for a via's Metal2
          set py [expr {$py-0.395}]
        }
        if {$lay ne "m4"} {
          # the lift: Metal2 and Metal3 pads of 0.15 um2 (M2.d, M3.d) under a Via2 and a Via3
          rect metal2 [expr {$px-0.15}] [expr {$py-0.25}] [expr {$px+0.15}] [expr {$py+0.25}]
          rect metal3 [expr {$px-0.15}] [expr {$py-0.25}] [expr {$px+0.15}] [expr {$py+0.25}]
          via via2 $px $py; via via3 $px $py
        }
        rect metal4 [expr {$px-0.15}] $py [expr {$px+0.15}] $t; via via3 $px $t
      }
    }
  }
  # tracks, trunks and their vias
  foreach k [array names span] {
    lassign [split $k ,] c n
    lassign $span($k) xa xb
    rect metal3 $xa [expr {$ty($k) - [tw $n]}] $xb [expr {$ty($k) + [tw $n]}]
    if {[info exists tx($n)]} { via via3 $tx($n) $ty($k) [tw $n]; lappend tys($n) $ty($k) }
    if {![info exists lab($n)]} { set lab($n) [list $xa $ty($k)] }
  }
  foreach n $trunks {
    set ys [lsort -real $tys($n)]
    rect metal4 [expr {$tx($n) - [tw $n]}] [expr {[lindex $ys 0] - [tw $n]}] [expr {$tx($n) + [tw $n]}] [expr {[lindex $ys end] + [tw $n]}]
  }
  # ports, labelled on a Metal3 track of their net in this cell
  set i 1
  foreach n $ports {
    lassign $lab($n) xa yt
    box values [expr {$xa+0.05}] [expr {$yt-0.1}] [expr {$xa+0.25}] [expr {$yt+0.1}]
    label $n c metal3
    port make $i
    incr i
  }
  puts "trunks: [llength $left] left, [llength $right] right"
}

# ---------------------------------------------------------------- the circuit
# One OTRA (cells/otra.spice): its nets are prefixed with pre_, its ports mapped.
# Matched devices stand side by side in the same orientation: the input quad (q1 q4 q2 q3, each
# in its own well on its source), the diodes' sinks (s1 s2), the 80 uA sources and their
# cascodes (tp tn, tpc tnc), the CM loop's pairs and tails (pa pb ra rb, ta tb, la lb), the
# cascoded NMOS mirror (mnd mnm, mndc mnmc), the class-AB references (d1 d2, d3 d4). The
# bias mirror ib -> vbp and the stack feeds (mbp sp, sn) stand next to their cascodes (mbpc
# spc, snc), so the node between each pair is a short track.
proc otra_n {x p n o ib z} {
  list [nmos 4 2 1 $ib $ib vss] [nmos 4 2 1 ${x}_mbc $ib vss] [nmos 4 2 1 ${x}_spc $ib vss] \
       [nmos 4 0.5 1 ${x}_vbp vcasn ${x}_mbc] [nmos 4 0.5 1 ${x}_vabp vcasn ${x}_spc] \
       [nmos 8 2 2 ${x}_g1 $ib vss] [nmos 8 2 2 ${x}_g2 $ib vss] \
       [nmos 8 2 1 ${x}_ta $ib vss] [nmos 8 2 1 ${x}_tb $ib vss] \
       [nmos 10 1 1 ${x}_gd $p ${x}_ta] [nmos 10 1 1 ${x}_gd $n ${x}_tb] \
       [nmos 10 1 1 ${x}_vgt vmid ${x}_ta] [nmos 10 1 1 ${x}_vgt vmid ${x}_tb] \
       [nmos 10 1 1 ${x}_e ${x}_d4 vss] [nmos 10 1 1 ${x}_f ${x}_d4 vss] \
       [nmos 10 0.5 1 ${x}_d4 vcasn ${x}_e] [nmos 10 0.5 1 $z vcasn ${x}_f] \
       [nmos 2.5 0.5 1 ${x}_dab vcasn ${x}_sabr] [nmos 4 2 1 ${x}_sabr ${x}_dab vss] \
       [nmos 4 2 4 ${x}_sab ${x}_dab vss] [nmos 10 0.5 1 $z vcasn ${x}_sab] \
       [nmos 4 0.5 1 ${x}_vd1 ${x}_vd1 vss] [nmos 12 1.5 1 ${x}_vabn ${x}_vabn ${x}_vd1] \
       [nmos 12 1.5 2 ${x}_zp ${x}_vabn $z] [nmos 4 0.5 5 $o $z vss]
}
proc otra_p {x p n o ib z} {
  list [pmos 8 2 1 ${x}_vbp ${x}_vbp vdda] [pmos 8 2 4 ${x}_iab ${x}_vbp vdda] [pmos 8 2 1 ${x}_pab ${x}_vbp vdda] \
       [pmos 8 2 1 ${x}_snc ${x}_vbp vdda] [pmos 10 0.5 1 ${x}_vabn vcasp ${x}_snc] \
       [pmos 10 1 4 ${x}_g1 ${x}_g1 $p $p] [pmos 10 1 4 ${x}_d4 ${x}_g2 $p $p] \
       [pmos 10 1 4 ${x}_g2 ${x}_g2 $n $n] [pmos 10 1 4 $z ${x}_g1 $n $n] \
       [pmos 8 1 8 ${x}_tp ${x}_vgt vdda] [pmos 8 1 8 ${x}_tn ${x}_vgt vdda] \
       [pmos 8 0.5 8 $p vcasp ${x}_tp] [pmos 8 0.5 8 $n vcasp ${x}_tn] \
       [pmos 8 1 1 ${x}_gd ${x}_gd vdda] [pmos 8 1 1 ${x}_vgt ${x}_gd vdda] \
       [pmos 10 0.5 2 ${x}_zp vcasp ${x}_iab] [pmos 10 0.5 1 ${x}_dab vcasp ${x}_pab] \
       [pmos 12 0.5 1 ${x}_vd3 ${x}_vd3 vdda] [pmos 24 1.5 1 ${x}_vabp ${x}_vabp ${x}_vd3] \
       [pmos 24 1.5 2 $z ${x}_vabp ${x}_zp] [pmos 12 0.5 5 $o ${x}_zp vdda]
}
# MIM: the CM loop's 2 pF (four 18.25 um cells) and the Miller cc (0.5 pF)
proc otra_c {x o} {
  list [cells 18.25 {aa aa} vdda [dict create a ${x}_cg]] \
       [cap [snap5 [expr {sqrt(0.5e-12/1.5e-3)*1e6}]] $o ${x}_oc]
}
# the output follower (cells/outbuf.spice), fed back at its output
proc obuf_n {x in o nb} {
  list [nmos 8 2 1 ${x}_t $nb vss] [nmos 10 1 2 ${x}_d1 $o ${x}_t] [nmos 10 1 2 ${x}_d2 $in ${x}_t] \
       [nmos 7 2 4 $o $nb vss]
}
proc obuf_p {x o} {
  list [pmos 8 1 1 ${x}_d1 ${x}_d1 vdda] [pmos 8 1 1 ${x}_d2 ${x}_d1 vdda] [pmos 7 1 8 $o ${x}_d2 vdda]
}
proc obuf_c {x o} { list [cap [snap5 [expr {sqrt(0.7e-12/1.5e-3)*1e6}]] $o ${x}_oc] }

# the 48.5 um units, one unit of each string in turn, a dummy at each end
set strings {
  {in rin_a rin_b p1} {hp r4_a r4_b p1} {lp r3_a r3_b n1} {bp r5_1 r5_2} {bp r2_a r2_b n2}
  {hp r1_a r1_b n3} {lp rl_a rl_b lpa} {lpa rl_1 rl_2 rl_3 rl_4 rl_5 rl_6 rl_7 rl_8 lpf}
}
set units [list {vss vss}]
for {set k 0} {$k < 9} {incr k} {
  foreach s $strings { if {$k + 1 < [llength $s]} { lappend units [lrange $s $k [expr {$k+1}]] } }
}
lappend units {vss vss}

set nrow [concat [otra_n o1 p1 n1 lp ib1 z1] [otra_n o2 p2 n2 bp ib2 z2] [otra_n o3 p3 n3 hp ib3 z3] \
              [obuf_n bl lpf lpo ib1] [obuf_n bb js1 bpo ib2]]
set prow [concat [otra_p o1 p1 n1 lp ib1 z1] [otra_p o2 p2 n2 bp ib2 z2] [otra_p o3 p3 n3 hp ib3 z3] \
              [obuf_p bl lpo] [obuf_p bb bpo]]
set rrow [list [res 48.5 $units] [res 45 {{vss vss} {lp js2} {bp js1} {vss vss}}] [res 20 {{r5_2 n1}}] \
              [res 38 {{o1_cg o1_vgt} {o2_cg o2_vgt} {o3_cg o3_vgt}}] \
              [res 15 {{cx1 z1} {o2_oc z2}}] [res 30 {{o1_oc z1} {bl_oc bl_d2} {bb_oc bb_d2}}] \
              [res 60 {{o3_oc z3}}]]
# the LP ladder's capacitors: clp = 12 units and clp/3 = 4 units of 17.64 um (5.6 pF / 12 each)
set su [snap5 [expr {sqrt(5.6e-12/1.5e-3/12)*1e6}]]
set crow [concat [otra_c o1 lp] [otra_c o2 bp] [otra_c o3 hp] [obuf_c bl lpo] [obuf_c bb bpo] \
              [list [cells $su {aaaaaa aaaaaa} lpa {a vss}] [cells $su {aa aa} lpf {a vss}]]]
set arrays [list [carray c1 14.4e-12 js1 p3] [carray c2 14.4e-12 js2 n2] [carray cx 13.8e-12 lp cx1]]
# the switches under their own array
set srow {}
foreach a $arrays sw [list [switches c1 js1 p3 p3] [switches c2 js2 n2 n2] [switches cx lp cx1 lp]] {
  set w -2.0
  foreach it $sw { set w [expr {$w + [lindex $it 1] + ([lindex $it 0] eq "gap" ? 0 : 2.0)}] }
  set srow [concat $srow $sw [list [list gap [expr {max(0, [lindex $a 1] - $w)}]]]]
}
set rows [list [list nmos $nrow] [list pmos $prow] [list passive [concat $rrow $crow]] \
              [list switches $srow] [list arrays $arrays]]
load core -silent
box values 0 0 0 0
build $rows 0 0 {in lpo bpo hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda vss}

select top cell
puts "core: [box values]"
save core
gds write core.gds
puts "wrote [pwd]/core.gds"
quit -noprompt
