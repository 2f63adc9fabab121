# ------------------------------------------------------------------------------
# devices.tcl: unit devices, rows and trunks of the OTA and CMFB
# ------------------------------------------------------------------------------

# ==============================================================================
# Cell setup
# ==============================================================================
set TP 1.2        ;# met3 trunk pitch

proc open_cell {cell} {
  set ::CELL $cell
  set ::OUT build/layout
  file mkdir $::OUT
  set ::DEVDIR $::OUT/devs_$cell
  file delete -force $::DEVDIR
  file mkdir $::DEVDIR
  snap internal
  drc off
  load ${cell}_raw
  set ::LINES {}        ;# met2 lines: {net y xa xb}
  set ::TY [dict create] ;# trunk net -> {ymin ymax}
  set ::RLINES {}
  set ::PORTBOX [dict create] ;# port off the trunks -> {layer x1 y1 x2 y2}
  set ::TIE_NEAR 0      ;# ring ties start on the side of their trunk
  set ::GVIAS {}        ;# gate vias: {net x y}
}

# ==============================================================================
# Geometry
# ==============================================================================
proc u {x} {return [expr {int(round($x * 200.0))}]}
proc bx {x1 y1 x2 y2} {
  box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
             [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
}
proc pt {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc v1 {x y} {
  pt m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  pt m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  pt via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
  pt m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
  pt m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
  pt via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc line {net y xa xb} {lappend ::LINES [list $net $y [expr {min($xa,$xb)}] [expr {max($xa,$xb)}]]}

# ==============================================================================
# Kit devices
# ==============================================================================
# Draw one kit device into its own cell; keep its geometry (um, device origin)
proc mkdev {type params} {
  set p [dict merge [sky130::${type}_defaults] {guard 0 topc 1 botc 0} $params]
  set gname ${type}_[magic::get_gencell_hash $p]
  if {[info exists ::GEO($gname,cols)]} {return $gname}
  cellname create $gname
  pushstack $gname
  sky130::${type}_draw $p
  property library sky130
  property gencell $type
  property parameters $p
  cellname filepath $gname $::DEVDIR
  save
  popstack
  set f [open $::DEVDIR/$gname.mag]
  set layer ""
  set cols {}; set pcs {}; set xpc {}
  foreach ln [split [read $f] "\n"] {
    if {[regexp {^<< (\S+) >>} $ln -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $ln -> a b c d]} {
      set r [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
      switch -- $layer {
        pdiffc - ndiffc {lappend cols $r}
        polycont {lappend pcs $r}
        xpolycontact {lappend xpc $r}
      }
    }
  }
  close $f
  set ::GEO($gname,cols) [lsort -real -index 0 $cols]
  set ::GEO($gname,pcs) [lsort -real -index 0 $pcs]
  set ::GEO($gname,xpc) [lsort -real -index 1 $xpc]
  return $gname
}
proc place {g x y} {
  box values 0 0 0 0
  getcell $g child 0 0 parent [u $x] [u $y]
}
# unit diffusion extent in x (from its contact columns)
proc dwidth {g} {
  set c $::GEO($g,cols)
  return [expr {[lindex $c end 2] - [lindex $c 0 0] + 0.12}]
}

# ==============================================================================
# Tap rings
# ==============================================================================
# Tap ring (nsd/nsc or psd/psc) with continuous li and met1, centerline box
proc ring {kind x1 y1 x2 y2} {
  if {$kind eq "n"} {
    set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
  } else {
    set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
  }
  set p [dict merge $p {guard_sub_surround 0 full_metal 1 glc 1 grc 1 gtc 1 gbc 1 \
      tbcov 100 rlcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
  set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
  bx $cx $cy $cx $cy
  sky130::guard_ring [expr {$x2-$x1}] [expr {$y2-$y1}] $p
  set h 0.115
  pt m1 [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
  pt m1 [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
  pt m1 [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
  pt m1 [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
  set c 0.085; set e 0.5
  pt mcon [expr {$x1+$e}] [expr {$y1-$c}] [expr {$x2-$e}] [expr {$y1+$c}]
  pt mcon [expr {$x1+$e}] [expr {$y2-$c}] [expr {$x2-$e}] [expr {$y2+$c}]
  pt mcon [expr {$x1-$c}] [expr {$y1+$e}] [expr {$x1+$c}] [expr {$y2-$e}]
  pt mcon [expr {$x2-$c}] [expr {$y1+$e}] [expr {$x2+$c}] [expr {$y2-$e}]
  if {$kind eq "n"} {
    pt nwell [expr {$x1-0.45}] [expr {$y1-0.45}] [expr {$x2+0.45}] [expr {$y2+0.45}]
  }
}

# ==============================================================================
# Rows
# ==============================================================================
# Every transistor is split into units drawn by the kit's generator, with the
# gate contacts on top. Units sit in rows centred on x = 0. Each source or
# drain column drops a via1 onto a met2 line of its net that runs through the
# row, and the gates are strapped on met1 along the top.

# A dummy unit has its gate and both diffusions strapped on met1 to the tap
# ring beside it, so it is off and sits on the ring's net.
proc tie {g ox oy xring} {
  set cols $::GEO($g,cols)
  set pcs $::GEO($g,pcs)
  set cy [expr {$oy + ([lindex $cols 0 1] + [lindex $cols 0 3])/2.0}]
  set xa [expr {$ox + [lindex $cols 0 0] - 0.03}]
  set xb [expr {$ox + [lindex $cols end 2] + 0.03}]
  pt m1 [expr {min($xa,$xring)}] [expr {$cy-0.2}] [expr {max($xb,$xring)}] [expr {$cy+0.2}]
  set sx1 [expr {$ox + [lindex $pcs 0 0] - 0.06}]
  set sx2 [expr {$ox + [lindex $pcs end 2] + 0.06}]
  set sy1 [expr {$oy + [lindex $pcs 0 1] - 0.03}]
  set sy2 [expr {$oy + [lindex $pcs 0 3] + 0.03}]
  pt m1 [expr {min($sx1,$xring)}] $sy1 [expr {max($sx2,$xring)}] $sy2
}

# One row of units.  Diffusion contacts start at y0; row centred on x = 0.
# lines: net -> y offset of its met2 line from y0.  glines: gate net -> offset
# beyond the gate strip (only for rows with several gate nets). A unit given
# as its device alone is a dummy at a row end, tied to the ring.
# gdir -1 is a row drawn with its gate contacts at the bottom, and gdx moves
# the gate vias along the strip. Returns the row top.
proc row {units y0 lines glines {gdir 1} {gdx 0}} {
  set gap 0.5
  set w [expr {-$gap}]
  foreach un $units {set w [expr {$w + [dwidth [lindex $un 0]] + $gap}]}
  set x [expr {-$w/2.0}]
  set top $y0
  set vx [dict create]
  foreach un $units {
    lassign $un g gn en on
    set cols $::GEO($g,cols)
    set ox [expr {$x - [lindex $cols 0 0] + 0.06}]
    set oy [expr {$y0 - [lindex $cols 0 1]}]
    place $g $ox $oy
    if {[llength $un] == 1} {
      tie $g $ox $oy [expr {$x < 0 ? -$::XRING : $::XRING}]
      set x [expr {$x + [dwidth $g] + $gap}]
      continue
    }
    set k 0
    foreach c $cols {
      set cx [expr {$ox + ([lindex $c 0] + [lindex $c 2])/2.0}]
      set net [expr {$k % 2 == 0 ? $en : $on}]
      set yy [expr {$y0 + [dict get $lines $net]}]
      v1 $cx $yy
      dict lappend vx $net,$yy $cx
      incr k
    }
    set ctop [expr {$oy + [lindex $cols 0 3] + 0.06}]   ;# column metal top
    set pcs $::GEO($g,pcs)
    set sx1 [expr {$ox + [lindex $pcs 0 0] - 0.06}]
    set sx2 [expr {$ox + [lindex $pcs end 2] + 0.06}]
    set sy1 [expr {$oy + [lindex $pcs 0 1] - 0.03}]
    set sy2 [expr {$oy + [lindex $pcs 0 3] + 0.03}]
    if {$gdir > 0} {
      set vy [expr {max(($sy1+$sy2)/2.0, $ctop + 0.30)}]
      pt m1 $sx1 $sy1 $sx2 [expr {max($sy2, $vy + 0.16)}]
    } else {
      set cbot [expr {$oy + [lindex $cols 0 1] - 0.06}]
      set vy [expr {min(($sy1+$sy2)/2.0, $cbot - 0.30)}]
      pt m1 $sx1 [expr {min($sy1, $vy - 0.16)}] $sx2 $sy2
      set top [expr {max($top, $ctop)}]
    }
    set gcx [expr {($sx1+$sx2)/2.0 + $gdx}]
    if {[llength $glines] == 0} {
      v1 $gcx $vy
      dict lappend vx $gn,$vy $gcx
      set top [expr {max($top, $vy + 0.2)}]
    } else {
      set ly [expr {$vy + $gdir * [dict get $glines $gn]}]
      pt m1 [expr {$gcx-0.16}] [expr {min($vy,$ly)}] [expr {$gcx+0.16}] [expr {max($vy,$ly)}]
      v1 $gcx $ly
      lappend ::GVIAS [list $gn $gcx $ly]
      dict lappend vx $gn,$ly $gcx
      set top [expr {max($top, $ly + 0.2)}]
    }
    set x [expr {$x + [dwidth $g] + $gap}]
  }
  dict for {k xs} $vx {
    lassign [split $k ,] net yy
    set xs [lsort -real $xs]
    line $net $yy [lindex $xs 0] [lindex $xs end]
  }
  return $top
}
proc rowwidth {units} {
  set w -0.5
  foreach un $units {set w [expr {$w + [dwidth [lindex $un 0]] + 0.5}]}
  return $w
}

# ==============================================================================
# Trunks
# ==============================================================================
# The met2 lines run out to met3 trunks in a channel on each side, with the
# P-side nets on the left and the N-side nets on the right.
# x of a net's trunk
proc tx {net} {
  foreach side {L R} {
    set i [lsearch [dict get $::TRUNKS $side] $net]
    if {$i >= 0} {
      set x [expr {$::XCH + $i * $::TP}]
      return [expr {$side eq "L" ? -$x : $x}]
    }
  }
  error "no trunk for $net"
}
proc ntrunks {} {
  return [expr {max([llength [dict get $::TRUNKS L]], [llength [dict get $::TRUNKS R]])}]
}

# ==============================================================================
# Row groups
# ==============================================================================
# Stack the row groups (one tap ring and well each) from the bottom.
# groups: name welltype ringnet ...; ringnet VSS/VDD at the bottom/top rail,
# otherwise tied to its trunk. A row spec may end in a command prefix that
# draws the row in place of row, called with the same arguments.
proc build_groups {rowspecs groups {ystart 2.5} {minhw 0} {rgap 1.2}} {
  set hw $minhw
  foreach rs $rowspecs {set hw [expr {max($hw, [rowwidth [lindex $rs 2]]/2.0)}]}
  set ::XR [expr {$hw + 1.2}]
  set ::XCH [expr {$::XR + 2.0}]
  set y $ystart
  set ng [expr {[llength $groups]/3}]
  set gi 0
  foreach {gname wtype rnet} $groups {
    # this well's own half width
    set xr 0
    foreach rs $rowspecs {
      if {[lindex $rs 1] eq $gname} {set xr [expr {max($xr, [rowwidth [lindex $rs 2]]/2.0 + 1.2)}]}
    }
    set ::XRING $xr
    set ry1 $y
    set y [expr {$y + $rgap + 0.3}]
    set nrow 0
    foreach rs $rowspecs {
      lassign $rs rname rgroup units lines glines draw
      if {$rgroup ne $gname} continue
      if {$draw eq ""} {set draw row}
      if {$nrow > 0 && $nrow % 2 == 0} {
        # tap strip every second row (latch-up: each diffusion within 15 um of a tap)
        set yc [expr {$y + 1.0}]
        set ct [expr {$wtype eq "nwell" ? "nsc" : "psc"}]
        pt $ct [expr {-$xr}] [expr {$yc-0.085}] $xr [expr {$yc+0.085}]
        pt li [expr {-$xr}] [expr {$yc-0.085}] $xr [expr {$yc+0.085}]
        set y [expr {$y + 2.0}]
      }
      incr nrow
      set y [expr {[{*}$draw $units $y $lines $glines] + 1.0}]
    }
    set ry2 [expr {$y - 1.0 + $rgap}]
    ring [expr {$wtype eq "nwell" ? "n" : "p"}] [expr {-$xr}] $ry1 $xr $ry2
    if {$gi == 0 && $rnet eq "VSS" && $ystart <= 2.5} {
      pt m1 [expr {-$xr}] 0.5 $xr $ry1
    } elseif {$gi == $ng-1 && $rnet eq "VDD"} {
      set ::YRING_TOP $ry2; set ::XRTOP $xr
    } else {
      set xt [expr {$::TIE_NEAR && [tx $rnet] > 0 ? $xr : -$xr}]
      v1 $xt $ry1
      line $rnet $ry1 $xt $xt
    }
    set y [expr {$ry2 + 3.0}]
    incr gi
  }
  set ::YTOP [expr {$y - 3.0 + 2.5}]
  if {[info exists ::YRING_TOP]} {pt m1 [expr {-$::XRTOP}] $::YRING_TOP $::XRTOP [expr {$::YTOP - 0.5}]}
}

# ==============================================================================
# Resistors and capacitors
# ==============================================================================
# Straight high-po resistor; one end strapped to the rail on its side, the
# other end to the net's trunk.
proc resistor {name w l x side railnet net} {
  set g [mkdev sky130_fd_pr__res_high_po_0p35 [list w $w l $l]]
  set xp $::GEO($g,xpc)
  set bot [lindex $xp 0]; set tp [lindex $xp end]
  if {$side eq "top"} {
    set oy [expr {$::YTOP - 2.0 - 1.0 - [lindex $tp 3]}]
  } else {
    set oy [expr {2.0 + 1.0 - [lindex $bot 1]}]
  }
  place $g $x $oy
  set bc [expr {$oy + ([lindex $bot 1]+[lindex $bot 3])/2.0}]
  set tc [expr {$oy + ([lindex $tp 1]+[lindex $tp 3])/2.0}]
  if {$side eq "top"} {
    pt m1 [expr {$x-0.16}] $tc [expr {$x+0.16}] [expr {$::YTOP - 1.0}]
    lappend ::RLINES [list $net $x $bc -1]
  } else {
    pt m1 [expr {$x-0.16}] 1.0 [expr {$x+0.16}] $bc
    lappend ::RLINES [list $net $x $tc 1]
  }
}

# Series chain of n straight high-po segments (n even: both ends at the
# bottom), first segment at x0, stepping by dir * pitch; bottom contacts at y0.
proc reschain {lseg n x0 y0 dir netA netB {pitch 1.4}} {
  set g [mkdev sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $lseg]]
  set xp $::GEO($g,xpc)
  set bot [lindex $xp 0]; set tp [lindex $xp end]
  set oy [expr {$y0 - [lindex $bot 1]}]
  set bc [expr {$oy + ([lindex $bot 1]+[lindex $bot 3])/2.0}]
  set tc [expr {$oy + ([lindex $tp 1]+[lindex $tp 3])/2.0}]
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$x0 + $dir * $i * $pitch}]
    place $g $x $oy
    if {$i < $n - 1} {
      set x2 [expr {$x + $dir * $pitch}]
      set yj [expr {$i % 2 == 0 ? $tc : $bc}]
      pt m1 [expr {min($x,$x2)-0.125}] [expr {$yj-0.16}] [expr {max($x,$x2)+0.125}] [expr {$yj+0.16}]
    }
  }
  lappend ::RLINES [list $netA $x0 $bc -1]
  lappend ::RLINES [list $netB [expr {$x0 + $dir * ($n-1) * $pitch}] $bc -1]
  return [expr {$tc + 1.0}]
}
# MIM capacitor centred at (cx, cy); top plate brought out on a met4 tab on
# side tdir (+1 up, -1 down) to a via3/via2 at tab offset toff, bottom plate
# on a met3 tab on the other side (offset boff).
proc mimcap {w l cx cy tdir topnet botnet {toff 17.1} {boff 17.1}} {
  set g [mkdev sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
  place $g $cx $cy
  set xc [expr {$cx - 0.73}]
  set yt [expr {$cy + $tdir * $toff}]
  pt m4 [expr {$xc-1.0}] [expr {$cy + $tdir*14.0}] [expr {$xc+1.0}] [expr {$yt + $tdir*0.5}]
  pt m3 [expr {$xc-0.45}] [expr {$yt-0.4}] [expr {$xc+1.75}] [expr {$yt+0.4}]
  pt via3 [expr {$xc-0.16}] [expr {$yt-0.16}] [expr {$xc+0.16}] [expr {$yt+0.16}]
  v2 [expr {$xc+1.3}] $yt
  line $topnet $yt [expr {$xc+1.3}] [expr {$xc+1.3}]
  set yb [expr {$cy - $tdir * $boff}]
  pt m3 [expr {$cx-1.0}] [expr {$cy - $tdir*15.0}] [expr {$cx+1.0}] [expr {$yb - $tdir*0.4}]
  v2 $cx $yb
  line $botnet $yb $cx $cx
}

# ==============================================================================
# Routing and output
# ==============================================================================
# extent in x of a line once run out to its trunk
proc lext {ln} {
  lassign $ln net y xa xb
  set xt [tx $net]
  return [list [expr {min($xa,$xt)-0.2}] [expr {max($xb,$xt)+0.2}]]
}
# a y near y0 (stepping in dir) where a met2 line from x to the trunk of net
# clears every other line by 0.8 um
proc freey {net x y0 dir} {
  set xt [tx $net]
  set a [expr {min($x,$xt)-0.2}]; set b [expr {max($x,$xt)+0.2}]
  for {set i 0} {$i < 400} {incr i} {
    set y [expr {$y0 + $dir * $i * 0.1}]
    set ok 1
    foreach ln $::LINES {
      lassign [lext $ln] la lb
      if {$lb < $a || $la > $b} continue
      if {abs([lindex $ln 1] - $y) < 0.8} {set ok 0; break}
    }
    if {$ok} {return $y}
  }
  error "no free y for $net"
}
# Run the met2 lines to their trunks, draw the trunks, rails, flatten, label
proc finish {topports botports portorder {xw {}}} {
  foreach rl $::RLINES {
    lassign $rl net x y0 dir
    set y [freey $net $x $y0 $dir]
    pt m1 [expr {$x-0.16}] $y0 [expr {$x+0.16}] $y
    v1 $x $y
    line $net $y $x $x
  }
  foreach ln $::LINES {
    lassign $ln net y xa xb
    set xt [tx $net]
    pt m2 [expr {min($xa,$xt)-0.2}] [expr {$y-0.2}] [expr {max($xb,$xt)+0.2}] [expr {$y+0.2}]
    v2 $xt $y
    if {[dict exists $::TY $net]} {
      lassign [dict get $::TY $net] a b
      dict set ::TY $net [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
    } else {
      dict set ::TY $net [list $y $y]
    }
  }
  if {$xw eq ""} {set xw [expr {$::XCH + [ntrunks] * $::TP + 4.0}]}
  set ::XW $xw
  # rails
  pt m1 [expr {-$xw}] 0 $xw 2.0
  pt m1 [expr {-$xw}] [expr {$::YTOP-2.0}] $xw $::YTOP
  # VDD trunks meet the top rail
  foreach net {VDD} {
    if {[dict exists $::TY $net]} {
      set yr [expr {$::YTOP - 1.0}]
      v1 [tx $net] $yr
      v2 [tx $net] $yr
      lassign [dict get $::TY $net] a b
      dict set ::TY $net [list $a $yr]
    }
  }
  foreach net {VSS} {
    if {[dict exists $::TY $net]} {
      set yr 1.0
      v1 [tx $net] $yr
      v2 [tx $net] $yr
      lassign [dict get $::TY $net] a b
      dict set ::TY $net [list $yr $b]
    }
  }
  dict for {net yy} $::TY {
    lassign $yy a b
    set a [expr {$a - 0.3}]; set b [expr {$b + 0.3}]
    if {[lsearch $topports $net] >= 0} {set b $::YTOP}
    if {[lsearch $botports $net] >= 0} {set a 0.0}
    set x [tx $net]
    pt m3 [expr {$x-0.3}] $a [expr {$x+0.3}] $b
  }
  # flatten into the final cell
  select top cell
  flatten $::CELL
  load $::CELL
  cellname delete ${::CELL}_raw
  set i 1
  foreach net $portorder {
    if {$net eq "VDD"} {
      bx [expr {-$xw}] [expr {$::YTOP-2.0}] $xw $::YTOP
      label $net c metal1
    } elseif {$net eq "VSS"} {
      bx [expr {-$xw}] 0 $xw 2.0
      label $net c metal1
    } elseif {[dict exists $::PORTBOX $net]} {
      lassign [dict get $::PORTBOX $net] layer x1 y1 x2 y2
      bx $x1 $y1 $x2 $y2
      label $net c $layer
    } else {
      set x [tx $net]
      if {[lsearch $topports $net] >= 0} {
        bx [expr {$x-0.3}] [expr {$::YTOP-0.6}] [expr {$x+0.3}] $::YTOP
      } else {
        bx [expr {$x-0.3}] 0 [expr {$x+0.3}] 0.6
      }
      label $net c metal3
    }
    port make $i
    incr i
  }
  select top cell
  puts "CELLBOX [expr {2*$xw}] x $::YTOP um"
  gds write $::OUT/$::CELL.gds
  save $::OUT/$::CELL.mag
  drc on
  drc check
  drc catchup
  set n [drc listall count total]
  puts "MAGIC_DRC $n"
  puts "DRCWHY [drc listall why]"
}
