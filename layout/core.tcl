# switching core layout

# Geometry is in um and converted to Magic's internal grid (5 nm).
units internal
snap internal
drc off
load core -force

# ---- sizes from design/core.spice
# Both types use 0.69 um strips, type b two in parallel, so that the corners' poly width moves
# every strip alike and the level ratio holds.
set kind(a) {w 0.69 strips 1 r1 58.22 rw 15.28 sw 5.4}
set kind(b) {w 0.69 strips 2 r1 36.38 rw 23.90 sw 8.0}
set strip_w 0.69
set strip_gap 0.48
# longest strip of each role, from the two types
set r1_max [expr {max([dict get $kind(a) r1], [dict get $kind(b) r1])}]
set rw_max [expr {max([dict get $kind(a) rw], [dict get $kind(b) rw])}]
set balance_side 1.47

# ---- branch types, RF pin per slot, array order
set type(I) {a b b a a b b a}
set type(Q) {b a a b b a a b}
set rf(IP) {N N N N P P P P}
set rf(IN) {P P P P N N N N}
set rf(QP) {N N P P P P N N}
set rf(QN) {P P N N N N P P}
# Order pairs from the array end to its centre; slot j sits left, slot j+4 at its mirror place.
set order(I) {IP IN IP IN IN IP IN IP}
set order(Q) {QP QN QP QN QN QP QN QP}
set pairslot {0 0 1 1 2 2 3 3}

# ---- vertical plan
set ring 0.6
set bus_y0 1.5
set bus_gap 0.6
set line_w 0.5
set shield_w 0.4
set bus_pitch [expr {$shield_w + $line_w + 2 * $bus_gap}]
set rail_y0 [expr {$bus_y0 + 10 * $bus_pitch + $shield_w + 0.7}]
set rail_y1 [expr {$rail_y0 + 0.6}]
set sw_top [expr {$rail_y1 + 0.9 + 8.0}]
set res_y0 [expr {$sw_top + 0.9}]
set if_y0 [expr {$res_y0 + $rw_max + 4.16 + 1.1}]
set if_n [expr {$if_y0 + 3.0}]
set rf_y0 [expr {$res_y0 + $r1_max + 4.16 + 2.1}]
set top_y0 [expr {$rf_y0 + 4.5}]

proc i {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layers x1 y1 x2 y2} {
  box values [i $x1] [i $y1] [i $x2] [i $y2]
  foreach layer $layers { paint $layer }
}

proc square {layers x y half} {
  rect $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- vias, each with its landing pads
proc via1 {x y} {
  square {metal1 metal2} $x $y 0.16
  square via1 $x $y 0.13
}

proc via2 {x y} {
  square {metal2 metal3} $x $y 0.19
  square via2 $x $y 0.14
}

proc via3 {x y} {
  square {metal3 metal4} $x $y 0.25
  square via3 $x $y 0.16
}

# ---- substrate tap strip, p+ to metal1
proc tap {x1 y1 x2 y2} {
  rect {psubdiff locali metal1} $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    set ym [expr {($y1 + $y2) / 2.0}]
    rect psc [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
  } else {
    set xm [expr {($x1 + $x2) / 2.0}]
    rect psc [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
  }
}

# ---- kit device generators, one cell per size
proc device {gencell params} {
  set p [dict merge [sky130::${gencell}_defaults] $params]
  set p [sky130::${gencell}_check $p]
  set name ${gencell}_[magic::get_gencell_hash $p]
  if {[cellname list exists $name] == 0} {
    cellname create $name
    pushstack $name
    sky130::${gencell}_draw $p
    property library sky130
    property gencell $gencell
    property parameters $p
    popstack
  }
  return $name
}

proc place {cell name x y} {
  box values [i $x] [i $y] [i $x] [i $y]
  getcell $cell child 0 0
  identify $name
}

proc resistor {k role} {
  global kind
  set l [dict get $kind($k) $role]
  return [device sky130_fd_pr__res_high_po_0p69 [list l $l guard 0]]
}

# Place a resistor by its bottom edge; the generator draws the body 0.16 shorter than l and
# a 2.16 um head at each end.
proc put_resistor {k role name xc} {
  global kind res_y0
  set l [dict get $kind($k) $role]
  set h [expr {$l + 4.16}]
  place [resistor $k $role] $name $xc [expr {$res_y0 + $h / 2.0}]
  return [expr {$res_y0 + $h}]
}

# ---- switch: gate at xs, drain on the right, source tied down to the rail
proc nswitch {k name xs} {
  global kind sw_top rail_y0 bus_y0
  set w [dict get $kind($k) sw]
  set cell [device sky130_fd_pr__nfet_01v8 [list w $w l 0.15 guard 0 topc 0 botc 1]]
  place $cell $name $xs [expr {$sw_top - $w / 2.0 - 0.155}]
  set ybot [expr {$sw_top - $w}]

  # source tab and leg to the rail
  rect metal1 [expr {$xs - 1.0}] $ybot [expr {$xs - 0.105}] [expr {$ybot + 0.5}]
  rect metal1 [expr {$xs - 1.0}] [expr {$rail_y0 + 0.1}] [expr {$xs - 0.7}] [expr {$ybot + 0.5}]

  # gate pad and strap down across the whole bus
  rect metal1 [expr {$xs - 0.16}] [expr {$ybot - 0.56}] [expr {$xs + 0.16}] [expr {$ybot - 0.16}]
  via1 $xs [expr {$ybot - 0.36}]
  rect metal2 [expr {$xs - 0.15}] [expr {$bus_y0 - 0.3}] [expr {$xs + 0.15}] [expr {$ybot - 0.2}]
}

proc bus_line_y {slot} {
  global bus_y0 bus_pitch shield_w bus_gap line_w
  return [expr {$bus_y0 + (8 - $slot) * $bus_pitch + $shield_w + $bus_gap + $line_w / 2.0}]
}

proc gate_tap {xs slot} {
  via2 $xs [bus_line_y $slot]
}

# ---- strap from a resistor's far head up across a pair of lines
proc far_strap {x ytop ylines yown} {
  via1 $x [expr {$ytop - 1.0}]
  rect metal2 [expr {$x - 0.15}] [expr {$ytop - 1.15}] [expr {$x + 0.15}] [expr {$ylines + 0.2}]
  via2 $x $yown
}

# ---- grounded strip between two branches, from the rail to above the node heads
# Keep one in every gap: it cuts the node-to-node coupling between neighbouring heads by about a
# third, and that coupling costs I/Q balance.
proc shield_strip {x} {
  global rail_y0 res_y0
  rect metal1 [expr {$x - 0.07}] [expr {$rail_y0 + 0.1}] [expr {$x + 0.07}] [expr {$res_y0 + 2.3}]
}

# ---- node balance diode right of a b-type switch, cathode strapped to the node riser
# The drawn wiring loads the two node types out of the ratio the branches need, so a junction
# of 1.47 um square adds about 2.5 fF to each b node.
proc balance_diode {xc} {
  global sw_top balance_side
  set x1 [expr {$xc + 0.75}]
  set y1 [expr {$sw_top - 2.6}]
  set xm [expr {$x1 + $balance_side / 2.0}]
  set ym [expr {$y1 + $balance_side / 2.0}]
  rect ndiode $x1 $y1 [expr {$x1 + $balance_side}] [expr {$y1 + $balance_side}]
  square ndiodec $xm $ym 0.085
  square locali $xm $ym 0.165
  square mcon $xm $ym 0.085
  square metal1 $xm $ym 0.165
  rect metal1 [expr {$xm - 0.15}] $ym [expr {$xm + 0.15}] [expr {$sw_top + 0.1}]
  rect metal1 $xc [expr {$sw_top - 0.2}] [expr {$xm + 0.15}] [expr {$sw_top + 0.1}]
}

# ---- one branch: R1 strips beside Rw strips, node heads at the bottom, switch below
proc branch {arr out slot xl mirror} {
  global type kind rf res_y0 sw_top if_y0 if_n rf_y0 strip_w strip_gap
  set k [lindex $type($arr) $slot]
  set n [dict get $kind($k) strips]
  set pitch [expr {$strip_w + $strip_gap}]
  set x1 [expr {$xl + $strip_w / 2.0}]
  set x2 [expr {$x1 + $n * $pitch}]
  if {$mirror} {
    set xr1 $x2
    set xrw $x1
  } else {
    set xr1 $x1
    set xrw $x2
  }
  set xfirst $x1
  set xlast [expr {$x2 + ($n - 1) * $pitch}]
  set xc [expr {($xfirst + $xlast) / 2.0}]
  set node n$out$slot
  shield_strip [expr {$xl - $strip_gap / 2.0}]

  # resistors, named as in design/core.spice
  set names [expr {$n == 1 ? {""} : {A B}}]
  set r1_tops {}
  set rw_tops {}
  for {set s 0} {$s < $n} {incr s} {
    set suffix [lindex $names $s]
    set dx [expr {$s * $pitch}]
    lappend r1_tops [expr {$xr1 + $dx}] [put_resistor $k r1 XR1$out$slot$suffix [expr {$xr1 + $dx}]]
    lappend rw_tops [expr {$xrw + $dx}] [put_resistor $k rw XRW$out$slot$suffix [expr {$xrw + $dx}]]
  }

  # node: bridge across the heads and riser to the drain
  rect metal1 $xfirst [expr {$res_y0 + 0.1}] $xlast [expr {$res_y0 + 0.6}]
  rect metal1 [expr {$xc - 0.115}] [expr {$sw_top - 0.2}] [expr {$xc + 0.115}] [expr {$res_y0 + 0.6}]
  set xlabel [expr {($xc + $xfirst) / 2.0}]
  box values [i $xlabel] [i [expr {$res_y0 + 0.35}]] [i $xlabel] [i [expr {$res_y0 + 0.35}]]
  label $node c metal1

  # switch and gate tap
  set xs [expr {$xc - 0.22}]
  nswitch $k XS$out$slot $xs
  gate_tap $xs $slot
  if {$k eq "b"} {
    balance_diode $xc
  }

  # RF heads to their pin line, Rw heads to their output line
  set rfline [expr {[lindex $rf($out) $slot] eq "P" ? $rf_y0 : $rf_y0 + 1.6}]
  foreach {x top} $r1_tops {
    far_strap $x $top [expr {$rf_y0 + 2.4}] [expr {$rfline + 0.4}]
  }
  set ifline [expr {[string index $out 1] eq "P" ? $if_y0 : $if_n}]
  foreach {x top} $rw_tops {
    far_strap $x $top [expr {$if_n + 0.5}] [expr {$ifline + 0.25}]
  }

  return [expr {$xlast + $strip_w / 2.0 + $strip_gap}]
}

# ---- dummy resistor tied to the tap column beside it
proc dummy_resistor {k name xc xtap} {
  global res_y0
  set top [put_resistor $k r1 $name $xc]
  foreach y [list [expr {$res_y0 + 0.3}] [expr {$top - 0.8}]] {
    rect metal1 [expr {min($xc, $xtap)}] [expr {$y - 0.25}] [expr {max($xc, $xtap)}] [expr {$y + 0.25}]
  }
}

# ---- dummy switch: drain and source together, gate on its line
proc dummy_switch {k slot xs} {
  global sw_top
  nswitch $k XD$k$slot $xs
  rect metal1 [expr {$xs - 0.335}] [expr {$sw_top - 0.3}] [expr {$xs + 0.335}] [expr {$sw_top + 0.2}]
  gate_tap $xs $slot
}

# ---- tap column from the rail to the top ring
proc tap_column {x} {
  global rail_y0 top_y0
  tap $x $rail_y0 [expr {$x + 0.6}] [expr {$top_y0 + 0.6}]
}

# ---- one resistor array with its end dummies and tap columns
proc res_array {arr x0} {
  global order pairslot type strip_w
  tap_column $x0
  set xt [expr {$x0 + 0.3}]
  set end [lindex $type($arr) 0]
  set wend $strip_w
  set xd [expr {$x0 + 1.2 + $wend / 2.0}]
  dummy_resistor $end XRD${arr}0 $xd $xt
  set x [expr {$xd + $wend / 2.0 + 0.48}]
  set if_x0 $x
  for {set p 0} {$p < 8} {incr p} {
    set x [branch $arr [lindex $order($arr) $p] [lindex $pairslot $p] $x 0]
  }
  for {set p 7} {$p >= 0} {incr p -1} {
    set x [branch $arr [lindex $order($arr) $p] [expr {[lindex $pairslot $p] + 4}] $x 1]
  }
  shield_strip [expr {$x - 0.24}]
  set xd [expr {$x + $wend / 2.0}]
  set xt [expr {$xd + $wend / 2.0 + 0.6 + 0.3}]
  dummy_resistor $end XRD${arr}1 $xd $xt
  tap_column [expr {$xt - 0.3}]
  return [list $if_x0 [expr {$x - 0.48}] [expr {$xt + 0.3}]]
}

# ---- floorplan left to right: dummies, I array, dummies, dummies, Q array, dummies
puts "core: placing devices"
set x [expr {$ring + 0.6}]
set dummy_groups {{a 0 b 0 a 1 b 1} {a 2 b 2 a 3 b 3} {a 4 b 4 a 5 b 5} {a 6 b 6 a 7 b 7}}
proc dummy_group {group x} {
  foreach {k slot} $group {
    dummy_switch $k $slot [expr {$x + 1.3}]
    set x [expr {$x + 2.0}]
  }
  return [expr {$x + 0.2}]
}
set x [dummy_group [lindex $dummy_groups 0] $x]
lassign [res_array I $x] ifi_x0 ifi_x1 x
set x [dummy_group [lindex $dummy_groups 1] [expr {$x + 0.3}]]
set x [dummy_group [lindex $dummy_groups 2] $x]
lassign [res_array Q $x] ifq_x0 ifq_x1 x
set x [dummy_group [lindex $dummy_groups 3] [expr {$x + 0.3}]]
set width [expr {$x + 0.3 + $ring}]
set height [expr {$top_y0 + $ring}]

# ---- guard ring and switch-row rail
puts "core: ring, rail and lines"
tap 0 0 $width $ring
tap 0 $top_y0 $width $height
tap 0 0 $ring $height
tap [expr {$width - $ring}] 0 $width $height
tap 0 $rail_y0 $width $rail_y1

# ---- pulse bus: eight lines between grounded shields
# Add a grounded line beyond each end of the bus, so that the outer pulse lines see the same
# neighbours as the inner ones.
proc ground_track {y h} {
  global width ring
  rect metal3 0 $y $width [expr {$y + $h}]
  foreach x [list [expr {$ring / 2.0}] [expr {$width - $ring / 2.0}]] {
    via1 $x [expr {$y + $h / 2.0}]
    via2 $x [expr {$y + $h / 2.0}]
  }
}
for {set s 0} {$s <= 10} {incr s} {
  ground_track [expr {$bus_y0 + $s * $bus_pitch}] $shield_w
}
foreach slot {-1 8} {
  ground_track [expr {[bus_line_y $slot] - $line_w / 2.0}] $line_w
}
for {set slot 0} {$slot < 8} {incr slot} {
  set y [bus_line_y $slot]
  rect metal3 0 [expr {$y - $line_w / 2.0}] [expr {$width - 1.2}] [expr {$y + $line_w / 2.0}]
}

# ---- RF lines across the core between grounded lines, IF lines out to each side
ground_track [expr {$rf_y0 - 1.3}] 0.5
ground_track [expr {$rf_y0 + 3.2}] 0.5
rect metal3 0 $rf_y0 $width [expr {$rf_y0 + 0.8}]
rect metal3 0 [expr {$rf_y0 + 1.6}] $width [expr {$rf_y0 + 2.4}]
rect metal3 0 $if_y0 $ifi_x1 [expr {$if_y0 + 0.5}]
rect metal3 0 $if_n $ifi_x1 [expr {$if_n + 0.5}]
rect metal3 $ifq_x0 $if_y0 $width [expr {$if_y0 + 0.5}]
rect metal3 $ifq_x0 $if_n $width [expr {$if_n + 0.5}]

# ---- ports
proc port_label {name layer x y} {
  box values [i $x] [i $y] [i $x] [i $y]
  label $name c $layer
  port make
}
port_label RFP metal3 0.3 [expr {$rf_y0 + 0.4}]
port_label RFN metal3 0.3 [expr {$rf_y0 + 2.0}]
for {set slot 0} {$slot < 8} {incr slot} {
  port_label P$slot metal3 0.3 [bus_line_y $slot]
}
port_label IFIP metal3 0.3 [expr {$if_y0 + 0.25}]
port_label IFIN metal3 0.3 [expr {$if_n + 0.25}]
port_label IFQP metal3 [expr {$width - 0.3}] [expr {$if_y0 + 0.25}]
port_label IFQN metal3 [expr {$width - 0.3}] [expr {$if_n + 0.25}]
port_label VSS metal1 [expr {$width / 2.0}] 0.1

# ---- write
puts [format "core: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
select top cell
property FIXED_BBOX "0 0 [i $width] [i $height]"
file mkdir build/layout
gds write build/layout/core.gds
puts "core: wrote build/layout/core.gds"
quit -noprompt
