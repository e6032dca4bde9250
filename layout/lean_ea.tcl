# --------------------------------------------------------------------------------------
# lean_ea.tcl                 Layout of the error amplifier core
# --------------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lean_ea.tcl
# Writes build/layout/lean_ea.gds. Units are microns; the kit's grid is 5 nm.

drc off
snap internal
file mkdir build/layout

# ==== Drawing helpers =================================================================

proc um {v} { expr {round($v * 200)} }
proc at {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# wires by centre line
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias of minimum size, centred
proc via1 {x y} { at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3 {x y} { at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
proc via12 {x y} { via1 $x $y; via2 $x $y }

# label a port on metal; the number sets the port order
proc pin {name layer x y} {
    global port_count
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make [incr port_count]
}

# ---- Transistors ----------------------------------------------------------------------
# The kit's generator draws fingers as vertical poly, source and drain as vertical
# metal1 strips, and a metal1 gate pad above and below each finger. mos places a
# device with no guard ring so that its diffusion's lower left corner is at (x, y),
# and returns where its strips and pads are.
proc mos {name type x y w l nf} {
    set wf [expr {double($w) / $nf}]
    if {[string match *pfet* $type]} {
        set ox 0.18; set oy 0.5; set gp 0.32
    } else {
        set ox 0.0; set oy 0.44; set gp 0.275
    }
    at [expr {$x - $ox}] [expr {$y - $oy}] [expr {$x - $ox}] [expr {$y - $oy}]
    magic::gencell sky130::$type $name -spice w $w l $l nf $nf m 1 guard 0
    set pitch [expr {$l + 0.29}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
        if {$k < $nf} { lappend gates [expr {$x + 0.29 + $l / 2.0 + $k * $pitch}] }
    }
    return [dict create x0 $x x1 [expr {$x + $nf * $pitch + 0.29}] y0 $y y1 [expr {$y + $wf}] \
        s $strips g $gates gb [expr {$y - $gp}] gt [expr {$y + $wf + $gp}] pad [expr {$l / 2.0 - 0.02}]]
}

# diffusion width of a device, to space a row
proc mos_width {l nf} { expr {$nf * ($l + 0.29) + 0.29} }

# join a device's gate pads (bottom or top) with one metal1 bar
proc gate_bar {dev side {x1 ""} {x2 ""}} {
    set y [dict get $dev [expr {$side eq "bottom" ? "gb" : "gt"}]]
    set g [dict get $dev g]
    set p [dict get $dev pad]
    if {$x1 eq ""} { set x1 [expr {[lindex $g 0] - $p}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $g end] + $p}] }
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

proc strip {dev k} { lindex [dict get $dev s] $k }

# ---- Wells and taps ---------------------------------------------------------------------
# Tap rings by their contact centre lines, with a metal1 ring on top.
proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        at [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        sky130::mcon_draw
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        at [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        sky130::mcon_draw
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}
proc nwell_ring {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::nwell_draw; ring_metal $x1 $y1 $x2 $y2 }
proc ptap_ring {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::subconn_guard_draw; ring_metal $x1 $y1 $x2 $y2 }

# A ring split into columns by inner tap lines at xs. The inner lines' contacts stop
# short of the ring, which two abutted rings would not do (licon.2 at the corners).
proc tap_columns {kind xs y1 y2} {
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] diff cont
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$kind eq "n"} { nwell_ring $x1 $y1 $x2 $y2 } else { ptap_ring $x1 $y1 $x2 $y2 }
    foreach x [lrange $xs 1 end-1] {
        at [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        paint li
        at [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        paint $cont
        at [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        paint $diff
        at [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        sky130::mcon_draw
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# ring centre lines around devices whose diffusion spans x0..x1, y0..y1
proc ring_around {x0 y0 x1 y1} { list [expr {$x0 - 0.425}] [expr {$y0 - 0.83}] [expr {$x1 + 0.425}] [expr {$y1 + 0.83}] }

proc new_cell {name} { cellname create $name; load $name; select top cell }

# ==== lean_ota ========================================================================
# Pair at the bottom, fold sinks above it, the cascodes, then the lvt mirror. The tail
# MT is drawn in lean_trim's unit array, beside the units that copy it.

set pair_type   sky130_fd_pr__pfet_01v8
set pair_w      400
set pair_l      0.5
set pair_nf     20
set sink_type   sky130_fd_pr__nfet_01v8
set sink_w      20
set sink_l      20
set casc_type   sky130_fd_pr__nfet_01v8_lvt
set casc_w      4
set casc_l      1
set mirr_type   sky130_fd_pr__pfet_01v8_lvt
set mirr_w      20
set mirr_l      20

set gap         0.5
set well_gap    3.0
set ota_x0      2.0

new_cell lean_ota

# ---- Input pair -----------------------------------------------------------------------
# Each device is split into two halves, common-centroid as A B B A along x, with a
# dummy finger at each end of every group. M1B (A) sits in a U-shaped n-well on INP
# whose arms hold its halves; M2B (B) sits in its own n-well on INN inside the U.
# The dummies are tied to their well on every terminal.
set half_nf   [expr {$pair_nf / 2}]
set half_w    [expr {$pair_w / 2.0}]
set finger_w  [expr {$half_w / $half_nf}]
set half_dx   [mos_width $pair_l $half_nf]
set dummy_dx  [mos_width $pair_l 1]
set arm_dx    [expr {2 * $dummy_dx + $half_dx + 2 * $gap}]
set mid_dx    [expr {2 * $dummy_dx + 2 * $half_dx + 3 * $gap}]
set sink_dx   [mos_width $sink_l 1]
set row_dx    [expr {4 * $sink_dx + 3 * $gap}]
set centre    [expr {$ota_x0 + $row_dx / 2.0}]
set arm_step  [expr {$well_gap + 0.85}]
set xb        [expr {$centre - $mid_dx / 2.0}]
set xa        [expr {$xb - $arm_step - $arm_dx}]
set xa2       [expr {$xb + $mid_dx + $arm_step}]
set pair_y    6.0
set u_drop    4.0

proc pair_group {tag x y halves} {
    global pair_type pair_l half_nf half_w finger_w dummy_dx half_dx gap
    set devs {}
    set left [mos ${tag}_dl $pair_type $x $y $finger_w $pair_l 1]
    set cx [expr {$x + $dummy_dx + $gap}]
    foreach h $halves {
        lappend devs [mos $h $pair_type $cx $y $half_w $pair_l $half_nf]
        set cx [expr {$cx + $half_dx + $gap}]
    }
    set right [mos ${tag}_dr $pair_type $cx $y $finger_w $pair_l 1]
    return [list $left $right $devs]
}

lassign [pair_group A1 $xa  $pair_y {M1B_a}]        dA1l dA1r halvesA1
lassign [pair_group B  $xb  $pair_y {M2B_a M2B_b}]  dBl  dBr  halvesB
lassign [pair_group A2 $xa2 $pair_y {M1B_b}]        dA2l dA2r halvesA2
set halvesA [concat $halvesA1 $halvesA2]
set pair_top [expr {$pair_y + $finger_w}]

# wells
lassign [ring_around $xa $pair_y [expr {$xa + $arm_dx}] $pair_top] ra1x1 ra1y1 ra1x2 ra1y2
set ra1y1 [expr {$ra1y1 - $u_drop}]
nwell_ring $ra1x1 $ra1y1 $ra1x2 $ra1y2
lassign [ring_around $xa2 $pair_y [expr {$xa2 + $arm_dx}] $pair_top] ra2x1 ra2y1 ra2x2 ra2y2
set ra2y1 [expr {$ra2y1 - $u_drop}]
nwell_ring $ra2x1 $ra2y1 $ra2x2 $ra2y2
lassign [ring_around $xb $pair_y [expr {$xb + $mid_dx}] $pair_top] rbx1 rby1 rbx2 rby2
nwell_ring $rbx1 $rby1 $rbx2 $rby2
# bottom of the U, kept 1.5 um clear of the INN well
rect nwell $ra1x1 [expr {$ra1y1 - 0.265}] $ra2x2 [expr {$rby1 - 0.265 - 1.5}]

# dummies: strips and gate to the ring's top side
foreach d [list $dA1l $dA1r $dBl $dBr $dA2l $dA2r] {
    rect m1 [expr {[strip $d 0] - 0.115}] [expr {$pair_top - 0.4}] [expr {[strip $d 1] + 0.115}] $ra1y2
}

# gates on VSS: one bar a half, joined in metal2
set gate_y [expr {$pair_y - 0.32}]
foreach h [concat $halvesA $halvesB] {
    gate_bar $h bottom
    foreach x [dict get $h g] { via1 $x $gate_y }
}
set vss_gate_x1 [expr {[lindex [dict get [lindex $halvesA1 0] g] 0]}]
set vss_gate_x2 [expr {[lindex [dict get [lindex $halvesA2 0] g] end]}]
hwire m2 $gate_y $vss_gate_x1 $vss_gate_x2

# source S on even strips, drains on odd strips
set s_y  [expr {$pair_y + 1.0}]
set fp_y [expr {$pair_top - 2.5}]
set fn_y [expr {$pair_top - 1.0}]
proc bus_strips {devs parity y} {
    set xs {}
    foreach d $devs {
        set k 0
        foreach x [dict get $d s] {
            if {$k % 2 == $parity} { via1 $x $y; lappend xs $x }
            incr k
        }
    }
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $xs
}
bus_strips [concat $halvesA $halvesB] 0 $s_y
bus_strips $halvesA 1 $fn_y
bus_strips $halvesB 1 $fp_y

# ---- Fold sinks MN1, MN2 ----------------------------------------------------------------
# Two halves each, interdigitated A B B A (A = MN1 on FN, B = MN2 on FP). Drains face
# outwards on A and inwards on B, so the row is symmetric; the sources sit beside each
# other and drop to the ring on VSS. Gates on the bottom pads (VBN).
set sink_y   [expr {$pair_top + 0.83 + 4.0 + 0.83}]
set sinks {}
set x $ota_x0
foreach name {MN1_a MN2_a MN2_b MN1_b} {
    lappend sinks [mos $name $sink_type $x $sink_y [expr {$sink_w / 2.0}] $sink_l 1]
    set x [expr {$x + $sink_dx + $gap}]
}
set sink_top [expr {$sink_y + $sink_w / 2.0}]
lassign [ring_around $ota_x0 $sink_y [expr {$ota_x0 + $row_dx}] $sink_top] rsx1 rsy1 rsx2 rsy2
ptap_ring $rsx1 $rsy1 $rsx2 $rsy2
set vbn_y [gate_bar [lindex $sinks 0] bottom [expr {[strip [lindex $sinks 0] 0] + 0.3}] [expr {[strip [lindex $sinks 3] 1] - 0.3}]]

set fp_bus_y [expr {$rsy2 + 0.95}]
set fn_bus_y [expr {$rsy2 + 1.95}]
lassign $sinks sA0 sB1 sB2 sA3
foreach {dev k} [list $sA0 1 $sB1 0 $sB2 1 $sA3 0] {
    set x [strip $dev $k]
    via1 $x [expr {$sink_y + 0.4}]
    vwire m2 $x [expr {$sink_y + 0.4}] $rsy1
    via1 $x $rsy1
}
foreach {dev k y} [list $sA0 0 $fn_bus_y $sB1 1 $fp_bus_y $sB2 0 $fp_bus_y $sA3 1 $fn_bus_y] {
    set x [strip $dev $k]
    via1 $x [expr {$sink_top - 0.4}]
    vwire m2 $x [expr {$sink_top - 0.4}] $y
}
hwire m2 $fn_bus_y [strip $sA0 0] [strip $sA3 1]

# ---- Cascodes MC1, MC2 -------------------------------------------------------------------
# Placed symmetrically about the row's centre; FN and FP rise to their sources on
# metal3, from the pair's buses through the sink row.
set casc_y   [expr {$fn_bus_y + 2.5}]
set casc_off 7.9
set casc_dx  [mos_width $casc_l 1]
set mc1 [mos MC1 $casc_type [expr {$centre - $casc_off}] $casc_y $casc_w $casc_l 1]
set mc2 [mos MC2 $casc_type [expr {$centre + $casc_off - $casc_dx}] $casc_y $casc_w $casc_l 1]
set casc_top [expr {$casc_y + $casc_w}]
lassign [ring_around [dict get $mc1 x0] $casc_y [dict get $mc1 x1] $casc_top] rc1x1 rc1y1 rc1x2 rc1y2
ptap_ring $rc1x1 $rc1y1 $rc1x2 $rc1y2
lassign [ring_around [dict get $mc2 x0] $casc_y [dict get $mc2 x1] $casc_top] rc2x1 rc2y1 rc2x2 rc2y2
ptap_ring $rc2x1 $rc2y1 $rc2x2 $rc2y2

set fn_x [strip $mc1 0]
set fp_x [strip $mc2 1]
hwire m2 $fp_bus_y [strip $sB1 1] $fp_x
foreach {x y0 y1 ybus} [list $fn_x $fn_y $casc_y $fn_bus_y  $fp_x $fp_y $casc_y $fp_bus_y] {
    via2 $x $y0
    via2 $x $ybus
    vwire m3 $x $y0 [expr {$y1 + 0.4}] 0.4
    via12 $x [expr {$y1 + 0.4}]
}

# VCN on the bottom pads, out to the left edge
set vcn_y [dict get $mc1 gb]
gate_bar $mc1 bottom
gate_bar $mc2 bottom
via1 [lindex [dict get $mc1 g] 0] $vcn_y
via1 [lindex [dict get $mc2 g] 0] $vcn_y
hwire m2 $vcn_y [expr {$ota_x0 - 6.0}] [lindex [dict get $mc2 g] 0]

# ---- Mirror ML1, ML2 --------------------------------------------------------------------
# A B B A again (A = ML1, the diode on ND; B = ML2 on O1), in one n-well on VIN. The
# gates share the bottom bar, which the outer ML1 drains join directly.
set mirr_y   [expr {$casc_top + 0.83 + 2.5 + 0.83}]
set mirrors {}
set x $ota_x0
foreach name {ML1_a ML2_a ML2_b ML1_b} {
    lappend mirrors [mos $name $mirr_type $x $mirr_y [expr {$mirr_w / 2.0}] $mirr_l 1]
    set x [expr {$x + $sink_dx + $gap}]
}
set mirr_top [expr {$mirr_y + $mirr_w / 2.0}]
lassign [ring_around $ota_x0 $mirr_y [expr {$ota_x0 + $row_dx}] $mirr_top] rmx1 rmy1 rmx2 rmy2
nwell_ring $rmx1 $rmy1 $rmx2 $rmy2
lassign $mirrors mA0 mB1 mB2 mA3
set nd_y [gate_bar $mA0 bottom [expr {[strip $mA0 0] - 0.115}] [expr {[strip $mA3 1] + 0.115}]]
foreach x [list [strip $mA0 0] [strip $mA3 1]] {
    rect m1 [expr {$x - 0.115}] $nd_y [expr {$x + 0.115}] [expr {$mirr_y + 0.5}]
}
foreach {dev k} [list $mA0 1 $mB1 0 $mB2 1 $mA3 0] {
    set x [strip $dev $k]
    via1 $x [expr {$mirr_top - 0.4}]
    vwire m2 $x [expr {$mirr_top - 0.4}] $rmy2
    via1 $x $rmy2
}

# O1: MC1's drain and ML2's drains on a bus under the mirror
set o1_y [expr {($rc1y2 + $rmy1) / 2.0}]
foreach {x} [list [strip $mB1 1] [strip $mB2 0]] {
    via1 $x [expr {$mirr_y + 0.4}]
    vwire m2 $x [expr {$mirr_y + 0.4}] $o1_y
}
set o1_x [strip $mc1 1]
via1 $o1_x [expr {$casc_top - 0.4}]
vwire m2 $o1_x [expr {$casc_top - 0.4}] $o1_y
hwire m2 $o1_y $o1_x [strip $mB2 0]

# ND: MC2's drain up to the gate bar
set nd_x [strip $mc2 0]
via1 $nd_x [expr {$casc_top - 0.4}]
vwire m2 $nd_x [expr {$casc_top - 0.4}] $nd_y
via1 $nd_x $nd_y

# ==== lean_trim =======================================================================
# One row a unit: the three-device unit source on VTR, its cascode on VCP and its pair of
# steering switches, so a bit of weight 2^k is 2^k rows and each bit's copies of the
# cascode and switches are parallel devices. Rows are ordered by the trailing zeros of
# their number: bits 4 to 1 then share one centroid at the array's centre, bit 0 sits
# next to the tail MT at the centre and the fixed unit at the top. A dummy row closes
# each edge. Columns have their own tap lines on VIN; per-bit nets run in metal3
# columns over the cell.

set unit_type   sky130_fd_pr__pfet_01v8_lvt
set unit_w      0.42
set unit_l      20
set kasc_l      4
set switch_l    8
set tail_w      8
set tail_l      4
set tail_parts  1
set inv_w       0.42
set inv_l       4
set row_pitch   2.0
set bus_pitch   0.7
set bits        {0 1 2 3 4 F}

new_cell lean_trim

# row order
set order {}
for {set s 1} {$s <= 32} {incr s} {
    set tz 0
    while {($s >> $tz) % 2 == 0} { incr tz }
    lappend order [lindex {4 3 2 1 0 F} $tz]
}
set rows [concat dummy [lrange $order 0 15] [lrepeat $tail_parts tail] [lrange $order 16 end] dummy]

# column tap lines and diffusion origins
set margin  [expr {[llength $bits] * $bus_pitch + 0.6}]
set lines   {0.0}
set diffs   {}
foreach {l m} [list $unit_l 0 $unit_l 0 $unit_l 0 $kasc_l $margin $switch_l $margin $switch_l 0] {
    set x [lindex $lines end]
    lappend diffs [expr {$x + $m + 0.425}]
    lappend lines [expr {$x + $m + [mos_width $l 1] + 0.85}]
}
set col_l [list $unit_l $unit_l $unit_l $kasc_l $switch_l $switch_l]

# bus columns: Ub in the cascode column's margin, Cb in the switch column's margin
foreach b $bits i {0 1 2 3 4 5} {
    set ubus($b) [expr {[lindex $lines 3] + 0.5 + $i * $bus_pitch}]
    set cbus($b) [expr {[lindex $lines 4] + 0.5 + $i * $bus_pitch}]
}
# gate buses over the switches' gates
set gp [expr {[lindex $diffs 4] + 0.29 + 0.6}]
set gn [expr {[lindex $diffs 5] + 0.29 + 0.6}]
foreach b {0 1 2 3 4} i {0 1 2 3 4} {
    set pgate($b) [expr {$gp + $i * $bus_pitch}]
    set ngate($b) [expr {$gn + $i * $bus_pitch}]
}
set ngate(F)  [expr {$gn + 5 * $bus_pitch}]
set vtr_x     [expr {[lindex $diffs 1] + 0.29 + $unit_l / 2.0}]
set vcp_x     [expr {[lindex $diffs 3] + 0.29 + $kasc_l / 2.0 - 1.0}]
set vbp_x     [expr {[lindex $diffs 3] + 0.29 + $kasc_l / 2.0 + 1.0}]

# strip of a one-finger device, by column and side
proc cstrip {c side} {
    global diffs col_l
    expr {[lindex $diffs $c] + 0.145 + ($side eq "r" ? [lindex $col_l $c] + 0.29 : 0)}
}
proc stub_left {c y} {
    global lines
    rect m1 [lindex $lines $c] $y [expr {[cstrip $c l] + 0.115}] [expr {$y + 0.42}]
}
proc stub_right {c y} {
    global lines
    rect m1 [expr {[cstrip $c r] - 0.115}] $y [lindex $lines [expr {$c + 1}]] [expr {$y + 0.42}]
}
proc jump {c1 s1 c2 s2 y} {
    set xa [cstrip $c1 $s1]
    set xb [cstrip $c2 $s2]
    via1 $xa $y
    via1 $xb $y
    hwire m2 $y $xa $xb
}

# ---- Rows ------------------------------------------------------------------------------
set y 0.0
foreach b $bits { set count($b) 0 }
set tail_count 0
set first_y $y
foreach r $rows {
    set yc [expr {$y + $unit_w / 2.0}]
    set yt [expr {$y + $unit_w + 0.32}]
    if {$r eq "tail"} {
        set part_w [expr {double($tail_w) / $tail_parts}]
        set mt [mos MT_[incr tail_count] $unit_type [lindex $diffs 3] $y $part_w $tail_l 1]
        stub_left 3 $y
        set xs [cstrip 3 r]
        via12 $xs [expr {$y + 0.21}]
        set tail_s_x $xs
        gate_bar $mt top
        via12 $vbp_x [dict get $mt gt]
        foreach c {0 1 2 4 5} {
            set d [mos D${tail_count}_$c $unit_type [lindex $diffs $c] $y $unit_w [lindex $col_l $c] 1]
            stub_left $c $y
            stub_right $c $y
            gate_bar $d top [lindex [dict get $d g] 0] [lindex $lines [expr {$c + 1}]]
        }
        set y [expr {$y + $part_w + 1.6}]
        continue
    }
    if {$r eq "dummy"} {
        foreach c {0 1 2 3 4 5} {
            set d [mos D[format %.0f [expr {$y * 10}]]_$c $unit_type [lindex $diffs $c] $y $unit_w [lindex $col_l $c] 1]
            stub_left $c $y
            stub_right $c $y
            gate_bar $d top [lindex [dict get $d g] 0] [lindex $lines [expr {$c + 1}]]
        }
        set y [expr {$y + $row_pitch}]
        continue
    }
    set b $r
    set j $count($b)
    incr count($b)
    set u0 [mos MUU${b}_${j}_0 $unit_type [lindex $diffs 0] $y $unit_w $unit_l 1]
    set u1 [mos MUU${b}_${j}_1 $unit_type [lindex $diffs 1] $y $unit_w $unit_l 1]
    set u2 [mos MUU${b}_${j}_2 $unit_type [lindex $diffs 2] $y $unit_w $unit_l 1]
    set mk [mos MK${b}_$j $unit_type [lindex $diffs 3] $y $unit_w $kasc_l 1]
    set sn [mos MSN${b}_$j $unit_type [lindex $diffs 5] $y $unit_w $switch_l 1]
    stub_left 0 $y
    jump 0 r 1 l $yc
    jump 1 r 2 l $yc
    jump 2 r 3 l $yc
    via2 $ubus($b) $yc
    if {$b eq "F"} {
        jump 3 r 5 l $yc
        via2 $cbus($b) $yc
    } else {
        set sp [mos MSP${b}_$j $unit_type [lindex $diffs 4] $y $unit_w $switch_l 1]
        jump 3 r 4 l $yc
        via2 $cbus($b) $yc
        set xa [cstrip 4 l]
        set xb [cstrip 5 l]
        set yu [expr {$y + 1.3}]
        vwire m2 $xa $yc $yu
        hwire m2 $yu $xa $xb
        vwire m2 $xb $yu $yc
        via1 $xb $yc
        via12 [cstrip 4 r] $yc
        gate_bar $sp top
        via12 $pgate($b) $yt
    }
    via12 [cstrip 5 r] $yc
    foreach d [list $u0 $u1 $u2 $mk $sn] { gate_bar $d top }
    foreach d [list $u0 $u1 $u2] { via1 [lindex [dict get $d g] 0] $yt }
    hwire m2 $yt [lindex [dict get $u0 g] 0] [lindex [dict get $u2 g] 0]
    via2 $vtr_x $yt
    via12 $vcp_x $yt
    via12 $ngate($b) $yt
    set y [expr {$y + $row_pitch}]
}
set last_y [expr {$y - $row_pitch + $unit_w}]
set trim_bot [expr {$first_y - 0.83}]
set trim_top [expr {$last_y + 0.83}]
tap_columns n $lines $trim_bot $trim_top

# bus columns
foreach b $bits {
    vwire m3 $ubus($b) $first_y $last_y
    vwire m3 $cbus($b) $first_y $last_y
}
set trim_fp_x [cstrip 4 r]
set trim_fn_x [cstrip 5 r]
foreach x [list $vtr_x $vcp_x $vbp_x $tail_s_x $trim_fp_x $trim_fn_x] {
    vwire m3 $x $first_y $last_y
}

# ---- Bit inverters ----------------------------------------------------------------------
# Under the array, one column each; TRIMk and TBk reach the gate columns on metal2
# jogs below the inverters, each at its own height.
set inv_dx  [expr {[mos_width $inv_l 1] + 0.85}]
set inv_pt  [expr {$trim_bot - 0.6}]
set inv_py  [expr {$inv_pt - 0.83 - $inv_w}]
set inv_pb  [expr {$inv_py - 0.83}]
set inv_nt  [expr {$inv_pb - 1.5}]
set inv_ny  [expr {$inv_nt - 0.83 - $inv_w}]
set inv_nb  [expr {$inv_ny - 0.83}]
set jog_y   [expr {$inv_nb - 1.2}]
for {set k 0} {$k < 5} {incr k} {
    set x0 [expr {$k * $inv_dx}]
    set x1 [expr {$x0 + $inv_dx}]
    set p [mos MIP$k $unit_type [expr {$x0 + 0.425}] $inv_py $inv_w $inv_l 1]
    set n [mos MIN$k sky130_fd_pr__nfet_01v8_lvt [expr {$x0 + 0.425}] $inv_ny $inv_w $inv_l 1]
    foreach d [list $p $n] yd [list $inv_py $inv_ny] {
        rect m1 $x0 $yd [expr {[strip $d 0] + 0.115}] [expr {$yd + $inv_w}]
    }
    set g [lindex [dict get $p g] 0]
    gate_bar $p bottom
    gate_bar $n top
    gate_bar $n bottom
    via1 $g [dict get $p gb]
    via1 $g [dict get $n gt]
    vwire m2 $g [dict get $p gb] [dict get $n gt]
    set r [strip $p 1]
    via1 $r [expr {$inv_py + 0.21}]
    via1 $r [expr {$inv_ny + 0.21}]
    vwire m2 $r [expr {$inv_py + 0.21}] [expr {$inv_ny + 0.21}]
    via12 $g [dict get $n gb]
    via2 $r [expr {$inv_ny + 0.21}]
    if {$k < 4} {
        set gate_bus $ngate($k)
        set drain_bus $pgate($k)
    } else {
        set gate_bus $pgate(4)
        set drain_bus $ngate(4)
    }
    set yg [expr {$jog_y - 2 * $k * 0.8}]
    set yd [expr {$yg - 0.8}]
    vwire m3 $g [dict get $n gb] $yg
    vwire m3 $r [expr {$inv_ny + 0.21}] $yd
    hwire m2 $yg $g $gate_bus
    hwire m2 $yd $r $drain_bus
    via2 $g $yg
    via2 $gate_bus $yg
    via2 $r $yd
    via2 $drain_bus $yd
    set trim_pin($k) $gate_bus
    vwire m3 $drain_bus $last_y $yd
}
set inv_lines {}
for {set k 0} {$k <= 5} {incr k} { lappend inv_lines [expr {$k * $inv_dx}] }
tap_columns n $inv_lines $inv_pb $inv_pt
rect nwell -0.265 $inv_pt [expr {[lindex $inv_lines end] + 0.265}] $trim_bot
tap_columns p $inv_lines $inv_nb $inv_nt
set trim_low [expr {$jog_y - 10 * 0.8 - 0.6}]
for {set k 0} {$k < 5} {incr k} { vwire m3 $trim_pin($k) $last_y $trim_low }
set vss_f_y [expr {$trim_low + 0.3}]
vwire m3 $ngate(F) $last_y $vss_f_y
via2 $ngate(F) $vss_f_y

# ==== lean_stage2 =====================================================================
# PMOS row (input pair MS1B, MS1A on O1 and the pull-up MS4), the NMOS mirror MS2, MS3
# beside it, and the Miller capacitors above. Every MIM unit's bottom plate is on VOUT,
# so the bottom plates are joined in metal3 and the top plates are reached in metal4.

set in_type     sky130_fd_pr__pfet_01v8_lvt
set in_w        1
set in_l        20
set up_w        24
set up_l        4
set up_nf       4
set mir_type    sky130_fd_pr__nfet_01v8
set mir_w       0.5
set mir_l       0.5
set out_w       6
set out_nf      2
set cc1_side    30
set cc1_units   2
set cc2_side    22
set cc2_units   1
set cap_pitch   1.6

new_cell lean_stage2

set s2_lines [list 0.0]
foreach {l nf} [list $in_l 1 $in_l 1 $up_l $up_nf] {
    lappend s2_lines [expr {[lindex $s2_lines end] + [mos_width $l $nf] + 0.85}]
}
set s2_y 0.83
set ms1b [mos MS1B $in_type [expr {[lindex $s2_lines 0] + 0.425}] $s2_y $in_w $in_l 1]
set ms1a [mos MS1A $in_type [expr {[lindex $s2_lines 1] + 0.425}] $s2_y $in_w $in_l 1]
set ms4  [mos MS4  $in_type [expr {[lindex $s2_lines 2] + 0.425}] $s2_y $up_w $up_l $up_nf]
set s2_ptop [expr {$s2_y + double($up_w) / $up_nf + 0.83}]
tap_columns n $s2_lines 0.0 $s2_ptop

# MS2 is drawn mirrored (drain on its left strip) so that its source meets MS3's
set n_x0 [expr {[lindex $s2_lines end] + 2.0}]
set ms2 [mos MS2 $mir_type [expr {$n_x0 + 0.425}] $s2_y $mir_w $mir_l 1]
set ms3 [mos MS3 $mir_type [expr {[dict get $ms2 x1] + $gap}] $s2_y $out_w $mir_l $out_nf]
set n_lines [list $n_x0 [expr {[dict get $ms3 x1] + 0.425}]]
set s2_ntop [expr {$s2_y + double($out_w) / $out_nf + 0.83}]
tap_columns p $n_lines 0.0 $s2_ntop

# NS, then N2 to the NMOS diode
set yc [expr {$s2_y + $in_w / 2.0}]
rect m1 [lindex $s2_lines 0] $s2_y [expr {[strip $ms1b 0] + 0.115}] [expr {$s2_y + $in_w}]
foreach {a b} [list [strip $ms1b 1] [strip $ms1a 0]] {
    via1 $a $yc
    via1 $b $yc
    hwire m2 $yc $a $b
}
set n2_x [strip $ms2 0]
via1 [strip $ms1a 1] $yc
hwire m2 $yc [strip $ms1a 1] $n2_x
set n2_y [gate_bar $ms2 bottom [expr {$n2_x - 0.115}] [expr {[lindex [dict get $ms3 g] end] + [dict get $ms3 pad]}]]
rect m1 [expr {$n2_x - 0.115}] $n2_y [expr {$n2_x + 0.115}] [expr {$s2_y + 0.2}]
vwire m2 $n2_x $yc $n2_y
via1 $n2_x $n2_y

# VSS: MS2's source joined to MS3's outer strips
set ys [expr {$s2_y + $mir_w / 2.0}]
rect m1 [expr {[strip $ms2 1] - 0.115}] $s2_y [expr {[strip $ms3 0] + 0.115}] [expr {$s2_y + $mir_w}]
rect m1 [expr {[strip $ms3 2] - 0.115}] $s2_y [lindex $n_lines end] [expr {$s2_y + 0.42}]
via1 [strip $ms2 1] $ys
via1 [strip $ms3 2] $ys
hwire m2 $ys [strip $ms2 1] [strip $ms3 2]

# G: MS3's middle strip and MS4's odd strips; VIN on MS4's even strips
set g_y   [expr {$s2_ptop - 2.0}]
set vin_y [expr {$s2_y + 2.5}]
set g_x   [strip $ms3 1]
via1 $g_x [expr {$s2_y + 1.5}]
vwire m2 $g_x [expr {$s2_y + 1.5}] $g_y
set k 0
foreach x [dict get $ms4 s] {
    if {$k % 2} { via1 $x $g_y } else { via1 $x $vin_y }
    incr k
}
hwire m2 $g_y [strip $ms4 1] $g_x
hwire m2 $vin_y [strip $ms4 0] [lindex $s2_lines end]
via1 [lindex $s2_lines end] $vin_y

# O1 on the input gates, VBP on MS4's gates
set o1_gate_y [dict get $ms1a gt]
gate_bar $ms1b top
gate_bar $ms1a top
via1 [lindex [dict get $ms1b g] 0] $o1_gate_y
via1 [lindex [dict get $ms1a g] 0] $o1_gate_y
hwire m2 $o1_gate_y [lindex [dict get $ms1b g] 0] [lindex [dict get $ms1a g] 0]
set vbp_gate_y [gate_bar $ms4 top]
via1 [lindex [dict get $ms4 g] end] $vbp_gate_y

# ---- Miller capacitors ----------------------------------------------------------------
set cap_y [expr {$s2_ptop + 4.0}]
set x 0.0
set cap_units {}
foreach {name side units} [list CC1 $cc1_side $cc1_units CC2 $cc2_side $cc2_units] {
    for {set i 0} {$i < $units} {incr i} {
        at $x $cap_y $x $cap_y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$i -spice w $side l $side nx 1 ny 1
        lappend cap_units [list $name $x $side]
        set x [expr {$x + $side + 1.86 + $cap_pitch}]
    }
}
# bottom plates joined
rect m3 0 $cap_y [expr {$x - $cap_pitch}] [expr {$cap_y + 1.0}]

# ==== lean_ea =========================================================================
# lean_trim under the pair, lean_stage2 above the mirror. S, FP and FN cross from the
# array into the pair on metal3, after metal2 jogs in the channel between them; VIN
# runs on a metal3 trunk at the left edge and VSS at the right.

set trim_dx    -8.0
set channel    4.0
set trim_dy    [expr {$ra1y1 - 0.265 - 1.27 - $channel - $trim_top - 0.265}]
set s2_dx      $ota_x0
set s2_dy      [expr {$rmy2 + 4.0}]
set vin_x      -14.0
set vss_x      100.0
set port_left  -18.0

new_cell lean_ea
foreach {name dx dy} [list lean_ota 0 0  lean_trim $trim_dx $trim_dy  lean_stage2 $s2_dx $s2_dy] {
    at $dx $dy $dx $dy
    getcell $name child 0 0
}
proc tx {x} { global trim_dx; expr {$x + $trim_dx} }
proc ty {y} { global trim_dy; expr {$y + $trim_dy} }
proc sx {x} { global s2_dx; expr {$x + $s2_dx} }
proc sy {y} { global s2_dy; expr {$y + $s2_dy} }
set bottom [ty $trim_low]
set top    [sy [expr {$cap_y + $cc1_side + 1.0}]]

# ---- S, FP, FN between the array and the pair ------------------------------------------
set chan_top [expr {$ra1y1 - 0.265 - 1.27}]
set fp_jog   [expr {$chan_top - 2.8}]
set fn_jog   [expr {$chan_top - 1.6}]
vwire m3 [tx $tail_s_x] [ty $last_y] $s_y 0.4
via2 [tx $tail_s_x] $s_y
vwire m3 [tx $trim_fp_x] [ty $last_y] $fp_jog 0.4
vwire m3 [tx $trim_fn_x] [ty $last_y] $fn_jog 0.4
hwire m2 $fp_jog [tx $trim_fp_x] $fp_x
hwire m2 $fn_jog [tx $trim_fn_x] $fn_x
foreach {x y0 y1} [list [tx $trim_fp_x] $fp_jog $fp_jog  $fp_x $fp_jog $fp_y  [tx $trim_fn_x] $fn_jog $fn_jog  $fn_x $fn_jog $fn_y] {
    via2 $x $y0
    vwire m3 $x $y0 $y1 0.4
}

# ---- O1, G and the capacitors ----------------------------------------------------------
set o1_riser 40.5
set plate_y  [sy [expr {$s2_ptop + 2.0}]]
vwire m3 $o1_riser $o1_y $plate_y 0.4
via2 $o1_riser $o1_y
via2 $o1_riser [sy $o1_gate_y]
hwire m2 [sy $o1_gate_y] [sx [lindex [dict get $ms1a g] 0]] $o1_riser
via3 $o1_riser $plate_y
set g_top [sy [expr {$s2_ptop + 2.0}]]
vwire m2 [sx $g_x] [sy $g_y] $g_top
via2 [sx $g_x] $g_top
via3 [sx $g_x] $g_top
rect m3 [expr {[sx $g_x] - 0.3}] [expr {$g_top - 0.3}] [expr {[sx $g_x] + 0.3}] [expr {$g_top + 0.3}]
foreach unit $cap_units {
    lassign $unit name x side
    set xp [sx [expr {$x + $side / 2.0}]]
    set yp [sy [expr {$cap_y + 1.0}]]
    if {$name eq "CC1"} {
        hwire m4 $plate_y $o1_riser $xp 0.6
    } else {
        hwire m4 $plate_y [sx $g_x] $xp 0.6
    }
    vwire m4 $xp $plate_y $yp 0.6
}

# ---- VBP, from the tail's gates to MS4's -------------------------------------------------
set vbp_riser [tx $vbp_x]
vwire m3 $vbp_riser [ty $last_y] [sy $vbp_gate_y] 0.4
hwire m2 [sy $vbp_gate_y] [sx [lindex [dict get $ms4 g] end]] $vbp_riser
via2 $vbp_riser [sy $vbp_gate_y]

# ---- Supplies ------------------------------------------------------------------------------
vwire m3 $vin_x $bottom $top 1.0
vwire m3 $vss_x $bottom $top 1.0
proc to_trunk {x y trunk} { via1 $x $y; hwire m2 $y $x $trunk; via2 $trunk $y }
# VIN: array, inverters (joined to the array's left tap line), mirror, stage 2
to_trunk [tx 0.0] [ty [expr {$first_y + 0.21}]] $vin_x
vwire m1 [tx 0.0] [ty $inv_pt] [ty $trim_bot] 0.23
to_trunk $rmx1 [expr {($rmy1 + $rmy2) / 2.0}] $vin_x
to_trunk [sx 0.0] [sy 3.0] $vin_x
# VSS: sinks, cascodes, pair gates, stage 2 NMOS, inverters, the fixed unit's switch
to_trunk $rsx2 [expr {($rsy1 + $rsy2) / 2.0}] $vss_x
to_trunk $rc2x2 [expr {$casc_y + 2.0}] $vss_x
via1 $rc1x2 [expr {$casc_y + 2.0}]
via1 $rc2x1 [expr {$casc_y + 2.0}]
hwire m2 [expr {$casc_y + 2.0}] $rc1x2 $rc2x1
hwire m2 $gate_y $vss_gate_x2 $vss_x
via2 $vss_x $gate_y
to_trunk [sx [lindex $n_lines end]] [sy 2.0] $vss_x
to_trunk [tx [lindex $inv_lines end]] [ty $inv_nb] $vss_x
hwire m2 [ty $vss_f_y] [tx $ngate(F)] $vss_x
via2 $vss_x [ty $vss_f_y]

# ---- Inputs and biases ------------------------------------------------------------------
# INP and INN are labelled just above their wells, to keep the inputs short; the
# biases run out to the left edge.
set inp_y [expr {$ra1y2 + 1.6}]
set inn_y $inp_y
set inp_x [expr {$ra1x2 - 2.0}]
set inn_x [expr {($rbx1 + $rbx2) / 2.0}]
foreach x [list $inp_x $inn_x] {
    via1 $x $ra1y2
    vwire m2 $x $ra1y2 $inp_y
    via2 $x $inp_y
    rect m3 [expr {$x - 0.3}] [expr {$inp_y - 0.3}] [expr {$x + 0.3}] [expr {$inp_y + 0.3}]
}
set vbn_x [expr {[strip $sA0 0] + 0.4}]
via1 $vbn_x $vbn_y
hwire m2 $vbn_y $vbn_x $port_left
hwire m2 $vcn_y [expr {$ota_x0 - 6.0}] $port_left
foreach x [list $vtr_x $vcp_x] { vwire m3 [tx $x] [ty $first_y] $bottom 0.4 }

# ---- Ports --------------------------------------------------------------------------------
set port_count 0
pin VIN   m3 $vin_x $bottom
pin VSS   m3 $vss_x $bottom
pin INP   m3 $inp_x $inp_y
pin INN   m3 $inn_x $inn_y
pin VBP   m3 $vbp_riser [expr {$chan_top - 0.5}]
pin VCP   m3 [tx $vcp_x] $bottom
pin VBN   m2 $port_left $vbn_y
pin VCN   m2 $port_left $vcn_y
pin VTR   m3 [tx $vtr_x] $bottom
foreach k {4 3 2 1 0} { pin TRIM$k m3 [tx $trim_pin($k)] [ty $trim_low] }
pin G     m4 [sx $g_x] $g_top
pin VOUT  m3 [sx 1.0] [sy [expr {$cap_y + 0.5}]]

select top cell
gds write build/layout/lean_ea.gds
puts [format "lean_ea: %.2f um x %.2f um" [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
quit -noprompt
