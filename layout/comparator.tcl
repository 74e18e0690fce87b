# ==============================================================================
# comparator.tcl  Placement and wiring of the StrongARM comparator
# ==============================================================================
# Run with the kit's magicrc. The layout is its own mirror image about x = 0
# with the nets of the two sides exchanged (dp and dn, on and op, set and
# reset), so both sides carry the same wiring capacitance. A first draft
# with an ABBA pair, whose dp and dn lines were not mirror images, moved
# the offset by up to 3.7 mV in simulation.

snap internal
set grid 200
set top  comparator

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
device comparator_pair      sky130_fd_pr__nfet_01v8 {w 5 l 1    nf 1 guard 0 topc 1 botc 0}
device comparator_tail      sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
device comparator_latch_n   sky130_fd_pr__nfet_01v8 {w 2 l 0.3  nf 1 guard 0 topc 1 botc 0}
device comparator_latch_p   sky130_fd_pr__pfet_01v8 {w 2 l 0.3  nf 1 guard 0 topc 0 botc 1}
device comparator_precharge sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
set y_tail      0.0
set y_bottom    4.5
set pair_pitch  2.4
set pad_offset  2.775
set gap         0.8
set x_riser     5.2
set x_clock     6.0
set x_tail_rise 3.0
set x_vss       9.0
set x_edge      9.6
set x_latch     2.0
set x_vdd_strap 3.0
set nmos_ring   8.2
set pmos_ring   6.6

set y_mid       [expr {$y_bottom + $pad_offset + $gap}]
set y_top       [expr {$y_mid + $gap + $pad_offset}]
set y_tail_low  [expr {$y_bottom - 2.9}]
set y_tail_high [expr {$y_top + 2.9}]
set y_latch     [expr {$y_tail_high + 2.0}]
set y_cross_op  [expr {$y_latch + 2.8}]
set y_cross_on  [expr {$y_latch + 3.5}]
set y_platch    [expr {$y_latch + 6.6}]

# ------------------------------------------------------------------------------
# Tail device
# ------------------------------------------------------------------------------
# Two mirrored halves of xmt, drains inward and up to the pair's tail line
fet tail_l comparator_tail -1.2 $y_tail h
fet tail_r comparator_tail  1.2 $y_tail
foreach half {tail_l tail_r} {
    strip_to $fet($half,drain) $fet($half,top) $y_tail_low
    strip_via $fet($half,source) $y_tail
}
hwire m2 $y_tail -$x_vss $x_vss 0.3

# clock across both gates to a riser at each side
set y_clock_pad $fet(tail_l,gate_low)
hwire m1 $y_clock_pad -$x_clock $x_clock 0.23
foreach side {-1 1} {
    via1 [expr {$side * $x_clock}] $y_clock_pad
    via2 [expr {$side * $x_clock}] $y_clock_pad
}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Cross quad of xm1 (A: inp, dp) and xm2 (B: inn, dn), five um each, between
# dummies. The upper row is the lower row turned over, so the gate contacts
# of both rows face the gap between them and every source reaches a tail
# line outside the quad:
#     D A B D   upper, sources up
#     D B A D   lower, sources down
# Mirroring about x = 0 maps A onto B, and only the crossings of dp over dn
# and of inp over inn break that symmetry.
set roles_low  {dummy b a dummy}
set roles_high {dummy a b dummy}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {($index - 1.5) * $pair_pitch}]
    set right [expr {$x > 0}]
    fet low$index  comparator_pair $x $y_bottom [expr {$right ? "h" : ""}]
    fet high$index comparator_pair $x $y_top    [expr {$right ? "180" : "v"}]
}

# sources to the tail lines, which the side risers join
foreach index {1 2} {
    strip_to $fet(low$index,source)  $fet(low$index,bottom) $y_tail_low
    strip_to $fet(high$index,source) $fet(high$index,top)   $y_tail_high
}
foreach y [list $y_tail_low $y_tail_high] {
    hwire m2 $y -$x_tail_rise $x_tail_rise 0.4
}
foreach side {-1 1} {
    set x [expr {$side * $x_tail_rise}]
    via2 $x $y_tail_low
    via2 $x $y_tail_high
    vwire m3 $x [expr {$y_tail_low - 0.2}] [expr {$y_tail_high + 0.2}] 0.3
}

# Drains of the upper row go straight out to the risers. In the lower row
# dp and dn swap height at the axis: dp jogs on metal2, dn bridges over it
# on metal3.
set y_low_line  [expr {$y_bottom - 1.0}]
set y_high_line [expr {$y_bottom + 1.0}]
set x_reach [expr {$fet(low2,drain) + 0.2}]
strip_via $fet(high1,drain) $y_top
strip_via $fet(high2,drain) $y_top
hwire m2 $y_top -$x_riser $fet(high1,drain) 0.3
hwire m2 $y_top $fet(high2,drain) $x_riser 0.3

strip_via $fet(low1,drain) $y_low_line
strip_via $fet(low2,drain) $y_low_line
hwire m2 $y_low_line  0 $x_reach 0.3
hwire m2 $y_high_line -$x_riser 0 0.3
vwire m2 0 [expr {$y_low_line - 0.15}] [expr {$y_high_line + 0.15}] 0.3
hwire m2 $y_low_line  -$x_reach -0.5 0.3
hwire m2 $y_high_line 0.5 $x_riser 0.3
via2 -0.5 $y_low_line
via2  0.5 $y_high_line
vwire m3 -0.5 $y_low_line $y_bottom 0.3
hwire m3 $y_bottom -0.65 0.65 0.3
vwire m3  0.5 $y_bottom $y_high_line 0.3

# Gates: metal1 drops from the contacts to two metal2 lines in the gap,
# inp running out left and inn out right.
set y_gate_high [expr {$y_mid + 0.35}]
set y_gate_low  [expr {$y_mid - 0.35}]
foreach {x y_from y_to} [list $fet(high1,x) $y_gate_high $fet(high1,gate_low) \
        0.9 $fet(low2,gate_high) $y_gate_high 1.5 $y_gate_low $fet(high2,gate_low) \
        -1.5 $fet(low1,gate_high) $y_gate_low] {
    vwire m1 $x $y_from $y_to 0.23
    via1 $x [expr {$y_to == $y_gate_high || $y_from == $y_gate_high ? $y_gate_high : $y_gate_low}]
}
hwire m2 $y_gate_high -$x_edge 0.9 0.3
hwire m2 $y_gate_low  -1.5 $x_edge 0.3

# dummies: strips and gate joined at the gap and tied to the ring
foreach index {0 3} side {-1 1} {
    foreach row {low high} {
        set name $row$index
        set xl [expr {min($fet($name,drain), $fet($name,source)) - 0.115}]
        set xr [expr {max($fet($name,drain), $fet($name,source)) + 0.115}]
        if {$row eq "low"} {
            set y1 [expr {$fet($name,gate_high) + 0.115}]
            set y2 [expr {$fet($name,top) - 0.1}]
        } else {
            set y1 [expr {$fet($name,gate_low) - 0.115}]
            set y2 [expr {$fet($name,bottom) + 0.1}]
        }
        rect m1 $xl $y1 $xr $y2
        set y_tie [expr {($y1 + $y2) / 2.0}]
        hwire m1 $y_tie [expr {$side * $nmos_ring}] [expr {$side < 0 ? $xl : $xr}] 0.3
        mcon [expr {$side * $nmos_ring}] $y_tie
    }
}

# ------------------------------------------------------------------------------
# Latch, NMOS half
# ------------------------------------------------------------------------------
# xm3 on the left and xm4 on the right, drains inward
fet xm3 comparator_latch_n [expr {-$x_latch}] $y_latch h
fet xm4 comparator_latch_n $x_latch           $y_latch
strip_via $fet(xm3,source) $y_latch
strip_via $fet(xm4,source) $y_latch
hwire m2 $y_latch -$x_riser $fet(xm3,source) 0.3
hwire m2 $y_latch $x_riser $fet(xm4,source) 0.3
foreach half {xm3 xm4} {
    strip_via $fet($half,drain) $y_latch
    via2 $fet($half,drain) $y_latch
}

# ------------------------------------------------------------------------------
# Latch PMOS and precharge
# ------------------------------------------------------------------------------
# From the axis out: xm5, xm7 (precharge of on), xm9 (precharge of dp), and
# their mirror images xm6, xm8, xm10 on the right. The precharge strips
# are too short for two via rows, so their sources reach the supply line
# below the devices.
set y_drain_row [expr {$y_platch + 0.2}]
set y_vdd_line  [expr {$y_platch - 0.54}]
fet xm5  comparator_latch_p   [expr {-$x_latch}] $y_platch h
fet xm6  comparator_latch_p   $x_latch           $y_platch
fet xm7  comparator_precharge -3.3 $y_drain_row h
fet xm8  comparator_precharge  3.3 $y_drain_row
fet xm9  comparator_precharge -4.6 $y_drain_row
fet xm10 comparator_precharge  4.6 $y_drain_row h

foreach half {xm5 xm6} {
    strip_via $fet($half,drain) $y_drain_row
    via2 $fet($half,drain) $y_drain_row
    strip_via $fet($half,source) $y_vdd_line
}
foreach device {xm7 xm8 xm9 xm10} {
    strip_via $fet($device,drain) $y_drain_row
    strip_to $fet($device,source) $fet($device,bottom) $y_vdd_line
}
hwire m2 $y_drain_row $fet(xm7,drain) $fet(xm5,drain) 0.3
hwire m2 $y_drain_row $fet(xm8,drain) $fet(xm6,drain) 0.3
hwire m2 $y_drain_row -$x_riser $fet(xm9,drain) 0.3
hwire m2 $y_drain_row $x_riser $fet(xm10,drain) 0.3
hwire m2 $y_vdd_line [expr {-$pmos_ring}] $pmos_ring 0.4

# precharge clock line, fed by the side risers
set y_clock_line $fet(xm7,gate_high)
foreach device {xm7 xm8 xm9 xm10} {
    gate_via $fet($device,x) $y_clock_line
}
hwire m2 $y_clock_line -$x_clock $x_clock 0.3
foreach side {-1 1} {
    set x [expr {$side * $x_clock}]
    via2 $x $y_clock_line
    vwire m3 $x [expr {$y_clock_pad - 0.2}] [expr {$y_clock_line + 0.2}] 0.3
}

# dp and dn risers from the pair to the latch and precharge
foreach side {-1 1} {
    set x [expr {$side * $x_riser}]
    foreach y [list $y_high_line $y_top $y_latch $y_drain_row] {
        via2 $x $y
    }
    vwire m3 $x [expr {$y_high_line - 0.2}] [expr {$y_drain_row + 0.2}] 0.3
}

# ------------------------------------------------------------------------------
# Cross coupling
# ------------------------------------------------------------------------------
# Each inverter's gates are joined by a metal1 column on its axis; each
# drain column on metal3 crosses over to the other inverter's gates on
# metal2, one crossing above the other.
foreach {nmos pmos} {xm3 xm5 xm4 xm6} {
    vwire m1 $fet($nmos,x) $fet($nmos,gate_high) $fet($pmos,gate_low) 0.23
    vwire m3 $fet($nmos,drain) $y_latch $y_drain_row 0.3
}
foreach {from to y} [list xm4 xm3 $y_cross_op xm3 xm4 $y_cross_on] {
    via2 $fet($from,drain) $y
    via1 $fet($to,x) $y
    hwire m2 $y $fet($from,drain) $fet($to,x) 0.3
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
set nmos_bottom [expr {$y_clock_pad - 0.8}]
set nmos_top    [expr {$fet(xm3,gate_high) + 0.8}]
set pmos_bottom [expr {$fet(xm5,gate_low) - 0.8}]
set pmos_top    [expr {$y_clock_line + 0.8}]
load comparator -silent
box [internal -$nmos_ring] [internal $nmos_bottom] [internal $nmos_ring] [internal $nmos_top]
sky130::subconn_guard_draw
box [internal -$pmos_ring] [internal $pmos_bottom] [internal $pmos_ring] [internal $pmos_top]
sky130::nwell_draw

# ring ties
foreach side {-1 1} {
    mcon [expr {$side * $nmos_ring}] $y_tail
    via1 [expr {$side * $nmos_ring}] $y_tail
    mcon [expr {$side * $pmos_ring}] $y_vdd_line
    via1 [expr {$side * $pmos_ring}] $y_vdd_line
}

# ------------------------------------------------------------------------------
# Output cells
# ------------------------------------------------------------------------------
# One row of kit cells above the PMOS ring, mirrored about the axis: tap,
# xsr2, xbn | xbp, xsr1, tap. Pin positions are the kit's, in um from each
# cell's lower left corner.
set y_row [expr {$pmos_top + 1.0}]
set row_height 2.72
proc kit {cell x mirror} {
    global y_row
    load comparator -silent
    if {$mirror} {
        getcell $cell h child 0 0 parent [internal $x] [internal $y_row]
    } else {
        getcell $cell child 0 0 parent [internal $x] [internal $y_row]
    }
}
kit sky130_fd_sc_hd__tapvpwrvgnd_1 -3.22 0
kit sky130_fd_sc_hd__nor2_1        -2.76 0
kit sky130_fd_sc_hd__inv_1          0.0  1
kit sky130_fd_sc_hd__inv_1          0.0  0
kit sky130_fd_sc_hd__nor2_1         2.76 1
kit sky130_fd_sc_hd__tapvpwrvgnd_1  2.76 0

# a NOR output contact carried on metal1 as wide as its pad to a via at y
proc column_via {x y y_contact} {
    rect m1 [expr {$x - 0.145}] [expr {min($y, $y_contact) - 0.19}] \
        [expr {$x + 0.145}] [expr {max($y, $y_contact) + 0.19}]
    square m2 $x $y 0.40
    square via1 $x $y 0.26
}

set y_pin  [expr {$y_row + 1.19}]
set y_low  [expr {$y_row + 0.62}]
set y_high [expr {$y_row + 1.8}]
set y_out  [expr {$y_row + 1.0}]
foreach side {-1 1} {
    set inverter_a [expr {$side * 0.445}]
    set inverter_y [expr {$side * 0.935}]
    set nor_a      [expr {$side * 1.64}]
    set nor_b      [expr {$side * 2.5}]
    set nor_y      [expr {$side * 2.07}]

    # set and reset
    mcon $inverter_y $y_pin
    mcon $nor_a $y_pin
    hwire m1 $y_pin $nor_a $inverter_y 0.23

    # latch nodes up to the inverter inputs
    set x_column [expr {$side * (-$fet(xm3,drain))}]
    set y_jog [expr {$y_row - 0.3}]
    vwire m3 $x_column $y_drain_row [expr {$y_jog + 0.15}] 0.3
    hwire m3 $y_jog $x_column $inverter_a 0.3
    vwire m3 $inverter_a [expr {$y_jog - 0.15}] $y_pin 0.3
    via2 $inverter_a $y_pin
    via1 $inverter_a $y_pin
    mcon $inverter_a $y_pin

    # NOR inputs and outputs
    mcon $nor_b $y_pin
    mcon $nor_y $y_out
}

# out (xsr1) low across to xsr2's B, outb (xsr2) high across to xsr1's B
column_via 2.07 $y_low $y_out
hwire m2 $y_low -2.5 2.07 0.3
vwire m2 -2.5 $y_low $y_pin 0.3
strip_via -2.5 $y_pin
column_via -2.07 $y_high $y_out
hwire m2 $y_high -2.07 2.5 0.3
vwire m2 2.5 $y_high $y_pin 0.3
strip_via 2.5 $y_pin

# supply straps: vdd up to the row's upper rail, vss along its lower rail
foreach side {-1 1} {
    set x [expr {$side * $x_vdd_strap}]
    via2 $x $y_vdd_line
    vwire m3 $x $y_vdd_line [expr {$y_row + $row_height}] 0.3
    via2 $x [expr {$y_row + $row_height}]
    via1 $x [expr {$y_row + $row_height}]

    set x [expr {$side * $x_vss}]
    hwire m1 $y_row [expr {$side * 3.22}] [expr {$x + $side * 0.2}] 0.48
    via1 $x $y_row
    via2 $x $y_row
    via2 $x $y_tail
    vwire m3 $x $y_tail $y_row 0.3
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
load comparator -silent
label_port inp     m2 [expr {-$x_edge + 0.3}] $y_gate_high
label_port inn     m2 [expr {$x_edge - 0.3}]  $y_gate_low
label_port cmp_clk m3 -$x_clock [expr {$y_clock_pad + 1.0}]
label_port out     m2 0 $y_low
label_port vdd     m2 [expr {$pmos_ring - 0.8}] $y_vdd_line
label_port vss     m2 [expr {$x_vss - 0.5}] $y_tail

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load comparator
select top cell
save comparator
gds write comparator.gds
lef write comparator.lef
quit -noprompt
