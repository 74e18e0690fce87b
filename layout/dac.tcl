# ==============================================================================
# dac.tcl  Placement and wiring of the DAC core and its register
# ==============================================================================
# Run with the kit's magicrc. Draws two top cells, dac and dac_register, each
# written with its own GDS and LEF.

snap internal
drc off
set grid 200

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# the grid point nearest a value, so that contacts keep their full size
proc on_grid {value} {
    global grid
    return [expr {round($value * $grid) / double($grid)}]
}

# squares centred on the grid here, in place of draw.tcl's
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# narrow via1 for strips and pins closer than the stacks above allow
proc slim_via {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc slim_via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square via2 $x $y 0.28
}

# Contact strips and gate pads of a generated transistor of nf fingers, in
# its own coordinates: strip x positions from left to right, the strip span
# in y, and the gate pads' x positions and middle height.
proc fet_shape {cell nf} {
    global shape
    set contacts [cell_bbox $cell pdiffc,ndiffc]
    set gates    [cell_bbox $cell polycont]
    set left  [expr {[lindex $contacts 0] + 0.085}]
    set right [expr {[lindex $contacts 2] - 0.085}]
    set pitch [expr {($right - $left) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$left + $k * $pitch}]}
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {lappend pads [expr {$left + ($k + 0.5) * $pitch}]}
    set shape($cell,strips) $strips
    set shape($cell,gates)  $pads
    set shape($cell,bottom) [lindex $contacts 1]
    set shape($cell,top)    [lindex $contacts 3]
    set shape($cell,gate_y) [expr {([lindex $gates 1] + [lindex $gates 3]) / 2.0}]
}

proc place {cell x y {orientation ""}} {
    global top
    load $top -silent
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [internal $x] [internal $y]
    } else {
        getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    }
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# Every cascode finger is 1/1 and every source 0.42/20, so a group's
# device is that unit repeated and LVS merges it back to the schematic's.
proc fet_cell {cell generator w l nf top_contact} {
    device $cell $generator [list w $w l $l nf $nf guard 0 topc $top_contact botc [expr {!$top_contact}]]
    fet_shape $cell $nf
}
proc guarded_cell {cell generator w l} {
    device $cell $generator [list w $w l $l nf 1 guard 1 topc 1 botc 0]
    fet_shape $cell 1
}

fet_cell dac_unit      sky130_fd_pr__pfet_01v8     0.42 20   1   1
fet_cell dac_cascode8  sky130_fd_pr__pfet_01v8_lvt 1    1    8   1
fet_cell dac_cascode4  sky130_fd_pr__pfet_01v8_lvt 1    1    4   1
fet_cell dac_cascode2  sky130_fd_pr__pfet_01v8_lvt 1    1    2   1
fet_cell dac_cascode1  sky130_fd_pr__pfet_01v8_lvt 1    1    1   1
fet_cell dac_cascode   sky130_fd_pr__pfet_01v8_lvt 1    1    170 1
fet_cell dac_switch    sky130_fd_pr__pfet_01v8_lvt 1    0.35 1   0
guarded_cell dac_lb    sky130_fd_pr__pfet_01v8     0.42 20
guarded_cell dac_bp    sky130_fd_pr__pfet_01v8     1    0.15
guarded_cell dac_pd    sky130_fd_pr__pfet_01v8     1    0.15
guarded_cell dac_ld    sky130_fd_pr__nfet_01v8     10   2
guarded_cell dac_lp    sky130_fd_pr__nfet_01v8     0.5  20
guarded_cell dac_bn    sky130_fd_pr__nfet_01v8     1    0.15
device dac_rcas sky130_fd_pr__res_high_po_1p41 {l 86 nx 1 guard 0}

# Dummy unit: the unit's diffusion ends and poly with no channel between
# them, so the ring gives the edge units their neighbours without adding a
# transistor to the extracted netlist. Poly and both ends tie to vdd.
load dac_dummy -silent
box values 0 0 0 0
rect pdiff   -10.29 -0.39  -10.0  0.03
rect pdiff    10.0  -0.39   10.29 0.03
rect pdiffc  -10.23 -0.33  -10.06 -0.03
rect pdiffc   10.06 -0.33   10.23 -0.03
rect li      -10.23 -0.41  -10.06 0.05
rect li       10.06 -0.41   10.23 0.05
rect viali   -10.23 -0.33  -10.06 -0.03
rect viali    10.06 -0.33   10.23 -0.03
rect m1      -10.26 -0.39  -10.03 0.03
rect m1       10.03 -0.39   10.26 0.03
rect poly     -9.85 -0.52    9.85 0.515
rect polycont -9.77  0.265   9.77 0.435
rect viali    -9.77  0.265   9.77 0.435
rect m1       -9.8   0.235   9.8  0.465
rect m1      -10.26  0.235  -9.8  0.465
rect m1      -10.26  0.03  -10.03 0.235
rect nwell   -10.47 -0.70   10.47 0.53
save dac_dummy

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# Seven columns of 85 units inside a ring of dummies. Every group is built
# from pairs about the centre (column a, row r with 6 - a, 84 - r), so linear
# gradients cancel in both directions. The reference fills columns 1 and 5,
# whose mean squared distance from the centre column equals that of the
# segment columns 0, 2, 4 and 6, so a bowl-shaped gradient moves the units
# and the reference alike. Each segment holds 3 units in each of columns 0
# and 6 and 5 in each of columns 2 and 4, with the pedestal between them.
# The binary groups sit at the centre of column 3.
set top dac
load dac -silent
set rows         85
set columns      7
set row_pitch    1.3
set track_pitch  0.5
set track_offset 10.9

for {set r 0} {$r < $rows} {incr r} {
    set unit_net(1,$r) sref
    set unit_net(5,$r) sref
    set distance [expr {abs($r - 42)}]
    if {$distance == 0} {
        set unit_net(3,$r) ss_b0
    } elseif {$distance == 1} {
        set unit_net(3,$r) ss_b1
    } elseif {$distance <= 3} {
        set unit_net(3,$r) ss_b2
    } elseif {$distance <= 7} {
        set unit_net(3,$r) ss_b3
    } else {
        set unit_net(3,$r) sp
    }
}
foreach {column mirror pedestal} {0 6 40 2 4 10} {
    set segment 0
    for {set r 0} {$r < $rows} {incr r} {
        if {(($r + 1) * $pedestal) / $rows > ($r * $pedestal) / $rows} {
            set net sp
        } else {
            set net ss_t[expr {$segment % 15 + 1}]
            incr segment
        }
        set unit_net($column,$r) $net
        set unit_net($mirror,[expr {$rows - 1 - $r}]) $net
    }
}

set segment_nets {}
for {set k 1} {$k <= 15} {incr k} {lappend segment_nets ss_t$k}
foreach column {0 2 4 6} {set tracks($column) [concat sp $segment_nets]}
set tracks(3) {sp ss_b0 ss_b1 ss_b2 ss_b3}
set tracks(1) sref
set tracks(5) sref

# Column centres, dummies at both ends. Every channel is as wide as the
# widest, because unequal channels would move the paired columns off their
# mirror positions.
set column_pitch [expr {$track_offset + 15 * $track_pitch + 11.8}]
for {set j 0} {$j <= $columns + 1} {incr j} {
    set x($j) [expr {$j * $column_pitch}]
}
set last [expr {$columns + 1}]
set top_row [expr {$rows + 1}]
set y_array_top [expr {$top_row * $row_pitch}]
set array_left  [expr {$x(0) - 11.3}]
set array_right [expr {$x($last) + 11.3}]

set y_vdd_low  -1.5
set y_vdd_high [expr {$y_array_top + 1.1}]

for {set i 0} {$i <= $top_row} {incr i} {
    set y [expr {$i * $row_pitch}]
    for {set j 0} {$j <= $last} {incr j} {
        set ring [expr {$i == 0 || $i == $top_row || $j == 0 || $j == $last}]
        if {$ring} {
            place dac_dummy $x($j) $y
            set reach [expr {$j == $last ? $x($j) + 10.9 : $x([expr {$j + 1}]) - 10.9}]
            hwire m1 [expr {$y - 0.18}] [expr {$x($j) + 10.03}] $reach 0.26
            continue
        }
        place dac_unit $x($j) $y
        set a [expr {$j - 1}]
        set r [expr {$i - 1}]
        set net $unit_net($a,$r)

        # gate up to the column line
        via1 $x($j) [expr {$y + 0.35}]
        via2 $x($j) [expr {$y + 0.35}]

        # drain out to the net's track in the channel
        set t [lsearch $tracks($a) $net]
        set xt [expr {$x($j) + $track_offset + $t * $track_pitch}]
        hwire m1 [expr {$y - 0.18}] [expr {$x($j) + 10.03}] [expr {$xt + 0.16}] 0.26
        slim_via $xt [expr {$y - 0.18}]
        set key $a,$t
        if {![info exists track_low($key)]} {set track_low($key) $y; set track_high($key) $y}
        set track_low($key)  [expr {min($track_low($key), $y)}]
        set track_high($key) [expr {max($track_high($key), $y)}]
    }
}

# vdd straps with their well taps, one left of each column and one at the
# right edge
set straps {}
for {set j 0} {$j <= $last} {incr j} {lappend straps [expr {$x($j) - 10.75}] 1}
lappend straps [expr {$x($last) + 10.75}] -1
foreach {xs side} $straps {
    set xt [expr {$xs - $side * 0.2}]
    rect m1 [expr {$xs - 0.55}] $y_vdd_low [expr {$xs + 0.55}] $y_vdd_high
    rect nsubdiff [expr {$xt - 0.3}] -0.55 [expr {$xt + 0.3}] [expr {$y_array_top + 0.35}]
    rect nsc      [expr {$xt - 0.085}] -0.4 [expr {$xt + 0.085}] [expr {$y_array_top + 0.2}]
    rect li       [expr {$xt - 0.085}] -0.48 [expr {$xt + 0.085}] [expr {$y_array_top + 0.28}]
    rect viali    [expr {$xt - 0.085}] -0.4 [expr {$xt + 0.085}] [expr {$y_array_top + 0.2}]
}
foreach y [list $y_vdd_low $y_vdd_high] {
    hwire m1 [expr {$y + ($y < 0 ? -0.4 : 0.4)}] [expr {$array_left}] [expr {$array_right}] 0.8
}
rect nwell [expr {$array_left - 0.3}] -2.3 [expr {$array_right + 0.3}] [expr {$y_vdd_high + 0.3}]

# ------------------------------------------------------------------------------
# Source lines under the array
# ------------------------------------------------------------------------------
# One metal4 line a net joins the net's channel tracks, which come down on
# metal2, and its cascodes' risers, which come up on metal3.
set bus_nets [concat {ss_b0 ss_b1 ss_b2 ss_b3} $segment_nets sp]
set bus_pitch 0.8
set index 0
foreach net $bus_nets {
    set y_bus($net) [expr {-2.9 - $index * $bus_pitch}]
    set bus_span($net) {}
    incr index
}
set channel_x {}
for {set a 0} {$a < $columns} {incr a} {
    set j [expr {$a + 1}]
    set t 0
    foreach net $tracks($a) {
        set xt [expr {$x($j) + $track_offset + $t * $track_pitch}]
        lappend channel_x $xt
        if {$net eq "sref"} {
            set sref_track($a) [list $xt [expr {$track_low($a,$t) - 0.34}]]
        } else {
            vwire m2 $xt [expr {$y_bus($net) - 0.2}] [expr {$track_high($a,$t) - 0.02}] 0.26
            via2 $xt $y_bus($net)
            via3 $xt $y_bus($net)
            lappend bus_span($net) $xt
        }
        incr t
    }
}

# a riser x for a source net: near the wanted place, clear of the channels
# and of the risers already taken
set risers {}
proc riser_x {wanted low high} {
    global channel_x risers
    foreach offset {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set candidate [expr {$wanted + $offset}]
        if {$candidate < $low || $candidate > $high} continue
        set clear 1
        foreach other [concat $channel_x $risers] {
            if {abs($candidate - $other) < 1.0} {set clear 0; break}
        }
        if {$clear} {
            lappend risers $candidate
            return $candidate
        }
    }
    error "no riser place near $wanted"
}

# ------------------------------------------------------------------------------
# Cascode rows and steering switches
# ------------------------------------------------------------------------------
# Each transistor row has its gate bar on top and two metal2 bars under it,
# one for the strips of even index and one for the odd ones.
proc fet_row {cell xc y even_bar odd_bar} {
    global shape
    place $cell $xc $y
    set xs {}
    set index 0
    foreach strip $shape($cell,strips) {
        set sx [expr {$xc + $strip}]
        lappend xs $sx
        set bar [expr {$index % 2 == 0 ? $even_bar : $odd_bar}]
        vwire m1 $sx [expr {$y + $shape($cell,bottom)}] [expr {$bar - 0.19}] 0.23
        via1 $sx $bar
        incr index
    }
    return $xs
}

set y_ped [expr {$y_bus(sp) - 2.1}]
set y_row_a [expr {$y_ped - 3.4}]
set y_row_b [expr {$y_row_a - 3.4}]
set bar_upper 1.3
set bar_lower 2.1
set gate_bar  [expr {$shape(dac_cascode,gate_y)}]

# pedestal cascode, 170 fingers, sources on sp and drains on n1
set x_mid [expr {($array_left + $array_right) / 2.0}]
set ped_strips [fet_row dac_cascode $x_mid $y_ped [expr {$y_ped - $bar_upper}] [expr {$y_ped - $bar_lower}]]
set ped_left  [lindex $ped_strips 0]
set ped_right [lindex $ped_strips end]

# well tap over the pedestal row
set y_ped_tap [expr {$y_ped + 1.3}]
rect nsubdiff [expr {$ped_left - 0.3}] [expr {$y_ped_tap - 0.25}] [expr {$ped_right + 0.3}] [expr {$y_ped_tap + 0.25}]
rect nsc      $ped_left [expr {$y_ped_tap - 0.085}] $ped_right [expr {$y_ped_tap + 0.085}]
rect li       [expr {$ped_left - 0.08}] [expr {$y_ped_tap - 0.085}] [expr {$ped_right + 0.08}] [expr {$y_ped_tap + 0.085}]
rect viali    $ped_left [expr {$y_ped_tap - 0.085}] $ped_right [expr {$y_ped_tap + 0.085}]

# Slices left to right: the shared decoder terms, the binary bits and the
# segments. Widths are in sites of the kit's row.
set site 0.46
set slices {logic b0 b1 b2 b3}
set slice_sites [dict create logic 12 b0 16 b1 16 b2 16 b3 16]
for {set k 1} {$k <= 15} {incr k} {
    lappend slices t$k
    dict set slice_sites t$k 28
}
set total 0
foreach slice $slices {incr total [dict get $slice_sites $slice]}
set row_left [expr {$x_mid - round($total / 2.0) * $site}]
set x_slice $row_left
foreach slice $slices {
    set slice_x($slice) $x_slice
    set x_slice [expr {$x_slice + [dict get $slice_sites $slice] * $site}]
}
set row_right $x_slice

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
# Pin access points in um from each cell's lower left corner, as pin x,
# contact height and via height. Inputs leave downward on metal2 and
# outputs upward, so the points of one cell keep their metal2 apart.
set kit_width [dict create inv_1 1.38 buf_1 1.38 or2_1 2.3 and2_1 2.3 or3_1 2.3 and3_1 2.3 \
    or4_1 2.76 a21o_1 2.76 o21a_1 2.76 a211o_1 3.22 a31o_1 3.22 o31a_1 3.22 and4_1 3.22 \
    o211a_1 3.68 dfxtp_1 7.36 dlclkp_1 6.44 tapvpwrvgnd_1 0.46 fill_1 0.46 fill_2 0.92 \
    fill_4 1.84 fill_8 3.68]
set kit_pins [dict create \
    inv_1   {A {0.485 1.195 1.195} Y {0.935 1.9 1.9}} \
    buf_1   {A {0.19 1.17 1.17} X {1.21 1.195 1.195}} \
    or2_1   {A {1.155 1.045 1.045} B {0.23 1.045 1.045} X {2.095 1.195 1.195}} \
    and2_1  {A {0.185 1.505 1.505} B {1.16 1.2 1.2} X {2.13 1.195 1.195}} \
    or3_1   {A {1.335 1.16 1.16} B {0.75 2.21 2.13} C {0.17 1.16 1.16} X {2.125 1.195 1.195}} \
    and3_1  {A {0.17 0.828 0.828} B {0.95 2.21 2.13} C {1.39 1.002 1.002} X {2.13 1.195 1.195}} \
    or4_1   {A {1.795 1.16 1.16} B {0.715 2.21 2.13} C {1.235 1.305 1.305} D {0.175 1.04 1.04} \
             X {2.59 1.195 1.195}} \
    and4_1  {A {0.17 1.42 1.42} B {0.97 0.843 0.843} C {1.52 0.84 0.84} D {2.08 0.84 0.84} \
             X {3.05 1.195 1.195}} \
    a21o_1  {A1 {1.825 1.17 1.17} A2 {2.55 1.16 1.16} B1 {1.1 1.17 1.17} X {0.18 1.195 1.195}} \
    o21a_1  {A1 {2.59 1.445 1.445} A2 {1.86 1.185 1.185} B1 {1.15 1.19 1.19} X {0.17 1.195 1.195}} \
    a211o_1 {A1 {1.75 1.16 1.16} A2 {1.11 1.16 1.16} B1 {2.405 1.16 1.16} C1 {3.04 1.16 1.16} \
             X {0.175 1.195 1.195}} \
    a31o_1  {A1 {2.02 1.325 1.325} A2 {1.52 1.325 1.325} A3 {1.03 1.16 1.16} B1 {2.52 1.325 1.325} \
             X {0.18 1.195 1.195}} \
    o31a_1  {A1 {0.99 1.135 1.135} A2 {1.57 1.16 1.16} A3 {2.09 1.56 1.56} B1 {2.615 1.16 1.16} \
             X {0.17 1.195 1.195}} \
    o211a_1 {A1 {1.385 1.175 1.175} A2 {2.015 1.175 1.175} B1 {2.635 1.175 1.175} C1 {3.33 1.2 1.2} \
             X {0.17 1.195 1.195}} \
    dfxtp_1 {CLK {0.265 1.3 1.3} D {1.51 0.9 0.9} Q {7.05 2.0 2.0}} \
    dlclkp_1 {GATE {2.085 0.7 0.7} GCLK {6.26 1.0 1.0}}]

# place a kit cell with its lower left corner at x, y, mirrored if asked
proc kit {cell x y {mirror 0}} {
    global kit_width
    set width [dict get $kit_width $cell]
    if {$mirror} {
        place sky130_fd_sc_hd__$cell [expr {$x + $width}] $y h
    } else {
        place sky130_fd_sc_hd__$cell $x $y
    }
}

# fill sites from x on with fill cells
proc fill {x y sites} {
    global site
    foreach size {8 4 2 1} {
        while {$sites >= $size} {
            kit fill_$size $x $y
            set x [expr {$x + $size * $site}]
            incr sites -$size
        }
    }
}

# absolute access point of a pin: x, contact y, via y
proc pin_at {cell x y pin {mirror 0}} {
    global kit_width kit_pins
    lassign [dict get [dict get $kit_pins $cell] $pin] px ym yv
    if {$mirror} {set px [expr {[dict get $kit_width $cell] - $px}]}
    return [list [expr {$x + $px}] [expr {$y + $ym}] [expr {$y + $yv}]]
}

# contact on a pin's li with a via up to a metal2 pad
proc pin_via {point} {
    lassign [lmap value $point {on_grid $value}] px ym yv
    square li $px $ym 0.17
    square mcon $px $ym 0.17
    rect m1 [expr {$px - 0.145}] [expr {min($ym - 0.115, $yv - 0.16)}] \
        [expr {$px + 0.145}] [expr {max($ym + 0.115, $yv + 0.16)}]
    rect m2 [expr {$px - 0.13}] [expr {$yv - 0.16}] [expr {$px + 0.13}] [expr {$yv + 0.16}]
    square via1 $px $yv 0.26
}

# contact only, for pins joined on metal1
proc pin_contact {point} {
    lassign [lmap value $point {on_grid $value}] px ym
    square li $px $ym 0.17
    square mcon $px $ym 0.17
    rect m1 [expr {$px - 0.145}] [expr {$ym - 0.115}] [expr {$px + 0.145}] [expr {$ym + 0.115}]
}

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------
# Each bit or segment has a column of its own: two cascode rows, the
# steering pair, and under it the decoder cell and the inverter that drive
# the pair. xmd sits over the select line and xmo over the inverter
# output, so both gates drop straight onto their pins.
set decoder [dict create \
    t1  {or4_1   {A m0 B m1 C m2 D m3}} \
    t2  {or3_1   {A m1 B m2 C m3}} \
    t3  {a211o_1 {A1 m0 A2 m1 B1 m2 C1 m3}} \
    t4  {or2_1   {A m2 B m3}} \
    t5  {a21o_1  {A1 m2 A2 or01 B1 m3}} \
    t6  {a21o_1  {A1 m1 A2 m2 B1 m3}} \
    t7  {a31o_1  {A1 m0 A2 m1 A3 m2 B1 m3}} \
    t8  {buf_1   {A m3}} \
    t9  {o31a_1  {A1 m0 A2 m1 A3 m2 B1 m3}} \
    t10 {o21a_1  {A1 m1 A2 m2 B1 m3}} \
    t11 {o21a_1  {A1 m2 A2 and01 B1 m3}} \
    t12 {and2_1  {A m2 B m3}} \
    t13 {o211a_1 {A1 m0 A2 m1 B1 m2 C1 m3}} \
    t14 {and3_1  {A m1 B m2 C m3}} \
    t15 {and4_1  {A m0 B m1 C m2 D m3}}]
set output_left {a211o_1 a21o_1 a31o_1 o31a_1 o21a_1 o211a_1}
set cascodes [dict create b0 {dac_cascode1 {}} b1 {dac_cascode1 dac_cascode1} \
    b2 {dac_cascode2 dac_cascode2} b3 {dac_cascode4 dac_cascode4}]
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {dict set cascodes t$k {dac_cascode8 dac_cascode8}}

set y_vss_bar [expr {$y_row_b - 2.9}]
set y_n1_bar  [expr {$y_row_b - 3.7}]
set y_join    [expr {$y_row_b - 4.5}]
set y_switch  [expr {$y_join - 0.3 - $shape(dac_switch,top) - 0.3}]
set y_switch_gate [expr {$y_switch + $shape(dac_switch,gate_y)}]
set y_kit     [expr {$y_switch_gate - 0.5 - 0.16 - 2.96}]
set input_nets {m0 m1 m2 m3 or01 and01}
set index 0
foreach net $input_nets {
    set y_input($net) [expr {$y_kit - 1.0 - $index * 0.8}]
    set input_span($net) {}
    incr index
}
set y_bottom [expr {$y_kit - 6.4}]

proc input_drop {point net} {
    global y_input input_span
    lassign $point px ym yv
    pin_via $point
    vwire m2 $px [expr {$y_input($net) - 0.185}] [expr {$yv + 0.16}] 0.26
    slim_via2 $px $y_input($net)
    lappend input_span($net) $px
}

set switch_span {}
foreach slice $slices {
    set xl $slice_x($slice)
    set sites [dict get $slice_sites $slice]
    set xc [expr {$xl + $sites * $site / 2.0}]
    kit tapvpwrvgnd_1 $xl $y_kit

    # shared decoder terms
    if {$slice eq "logic"} {
        set x1 [expr {$xl + $site}]
        set x2 [expr {$x1 + 6 * $site}]
        kit or2_1 $x1 $y_kit
        kit fill_1 [expr {$x1 + 5 * $site}] $y_kit
        kit and2_1 $x2 $y_kit
        foreach {cell xcell output} [list or2_1 $x1 or01 and2_1 $x2 and01] {
            input_drop [pin_at $cell $xcell $y_kit A] m0
            input_drop [pin_at $cell $xcell $y_kit B] m1
            input_drop [pin_at $cell $xcell $y_kit X] $output
        }
        continue
    }

    # inverter and decoder cell, or the bit line for a binary slice
    if {[string index $slice 0] eq "b"} {
        set x_inv [expr {$xl + 7 * $site}]
        fill [expr {$xl + $site}] $y_kit 6
        kit inv_1 $x_inv $y_kit
        fill [expr {$x_inv + 3 * $site}] $y_kit [expr {$sites - 10}]
        set a_point [pin_at inv_1 $x_inv $y_kit A]
        set y_point [pin_at inv_1 $x_inv $y_kit Y]
        set x_select [expr {$x_inv - 1.09}]
        set y_link [lindex $a_point 1]
        slim_via $x_select $y_link
        vwire m2 $x_select $y_bottom $y_switch_gate 0.26
        set bit_x($slice) $x_select
    } else {
        lassign [dict get $decoder $slice] cell pins
        set width [expr {round([dict get $kit_width $cell] / $site)}]
        set x_group [expr {$xl + 9 * $site}]
        fill [expr {$xl + $site}] $y_kit 8
        if {$cell in $output_left} {
            set x_inv $x_group
            set x_cell [expr {$x_group + 4 * $site}]
            kit inv_1 $x_inv $y_kit 1
            kit fill_1 [expr {$x_inv + 3 * $site}] $y_kit
            kit $cell $x_cell $y_kit
            set mirror 1
        } else {
            set x_cell $x_group
            set x_inv [expr {$x_group + ($width + 1) * $site}]
            kit $cell $x_cell $y_kit
            kit fill_1 [expr {$x_cell + $width * $site}] $y_kit
            kit inv_1 $x_inv $y_kit
            set mirror 0
        }
        fill [expr {$x_group + ($width + 4) * $site}] $y_kit [expr {$sites - 9 - $width - 4}]
        set a_point [pin_at inv_1 $x_inv $y_kit A $mirror]
        set y_point [pin_at inv_1 $x_inv $y_kit Y $mirror]
        set x_point [pin_at $cell $x_cell $y_kit X]
        set x_select [lindex $x_point 0]
        set y_link [lindex $x_point 1]
        pin_via $x_point
        foreach {pin net} $pins {
            input_drop [pin_at $cell $x_cell $y_kit $pin] $net
        }
    }

    # select line to the inverter input on metal1
    pin_contact $a_point
    hwire m1 $y_link $x_select [lindex $a_point 0] 0.23

    # steering pair: xmd over the select line, xmo over the inverter output
    set x_xmd $x_select
    set x_xmo [lindex $y_point 0]
    pin_via $y_point
    foreach xs [list $x_xmd $x_xmo] ys [list $y_link [lindex $y_point 2]] {
        place dac_switch $xs $y_switch
        slim_via $xs $y_switch_gate
        vwire m2 $xs $ys $y_switch_gate 0.26
    }
    set x_left  [expr {min($x_xmd, $x_xmo)}]
    set x_right [expr {max($x_xmd, $x_xmo)}]
    lassign $shape(dac_switch,strips) s0 s1
    set y_strip [expr {$y_switch + $shape(dac_switch,top)}]
    vwire m1 [expr {$x_left + $s1}] $y_strip [expr {$y_join + 0.13}] 0.23
    vwire m1 [expr {$x_right + $s0}] $y_strip [expr {$y_join + 0.13}] 0.23
    hwire m1 $y_join [expr {$x_left + $s1 - 0.115}] [expr {$x_right + $s0 + 0.115}] 0.26
    set x_sd [on_grid [expr {($x_left + $x_right) / 2.0}]]
    via1 $x_sd $y_join
    via2 $x_sd $y_join

    # outer strips to the vss and n1 bars
    foreach xs [list [expr {$x_xmd + ($x_xmd < $x_xmo ? $s0 : $s1)}] [expr {$x_xmo + ($x_xmo < $x_xmd ? $s0 : $s1)}]] \
            bar [list $y_vss_bar $y_n1_bar] {
        vwire m1 $xs $y_strip [expr {$bar + 0.16}] 0.23
        slim_via $xs $bar
    }
    lappend switch_span $x_left $x_right

    # cascode rows
    lassign [dict get $cascodes $slice] cell_a cell_b
    lappend risers $x_sd
    set x_ss [riser_x [expr {$xc - 3.0}] [expr {$xl + 0.8}] [expr {$xl + $sites * $site - 0.8}]]
    set lowest $y_row_a
    foreach cell [list $cell_a $cell_b] y [list $y_row_a $y_row_b] {
        if {$cell eq ""} continue
        set upper [expr {$y - $bar_upper}]
        set lower [expr {$y - $bar_lower}]
        set xs [fet_row $cell $xc $y $upper $lower]
        hwire m2 $upper [expr {min([lindex $xs 0], $x_ss) - 0.3}] [expr {max([lindex $xs end], $x_ss) + 0.3}] 0.4
        hwire m2 $lower [expr {min([lindex $xs 0], $x_sd) - 0.3}] [expr {max([lindex $xs end], $x_sd) + 0.3}] 0.4
        via2 $x_ss $upper
        via2 $x_sd $lower
        set lowest $y
    }
    set net ss_$slice
    vwire m3 $x_ss [expr {$lowest - $bar_upper - 0.2}] [expr {$y_bus($net) + 0.25}] 0.4
    via3 $x_ss $y_bus($net)
    lappend bus_span($net) $x_ss
    vwire m3 $x_sd [expr {$y_join - 0.2}] [expr {$y_row_a - $bar_lower + 0.2}] 0.4
}

# pedestal source riser, clear of the slices' risers
set x_sp [riser_x [expr {$ped_left + 3.0}] [expr {$ped_left + 0.5}] [expr {$ped_right - 0.5}]]
hwire m2 [expr {$y_ped - $bar_upper}] [expr {min($ped_left, $x_sp) - 0.3}] [expr {$ped_right + 0.3}] 0.4
via2 $x_sp [expr {$y_ped - $bar_upper}]
vwire m3 $x_sp [expr {$y_ped - $bar_upper - 0.2}] [expr {$y_bus(sp) + 0.25}] 0.4
via3 $x_sp $y_bus(sp)
lappend bus_span(sp) $x_sp

# source lines, each as long as its connections
foreach net $bus_nets {
    set xs [lsort -real $bus_span($net)]
    hwire m4 $y_bus($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}

# ------------------------------------------------------------------------------
# Left edge: cascode bias
# ------------------------------------------------------------------------------
# xrcas runs up beside the array from the cascode gate bars to the
# reference line.
set x_rcas [expr {$array_left - 3.3}]
set y_rcas 48.0
place dac_rcas $x_rcas $y_rcas
set rcas_pads [cell_bbox dac_rcas xpolycontact]
set y_rcas_low  [expr {$y_rcas + [lindex $rcas_pads 1] + 1.0}]
set y_rcas_high [expr {$y_rcas + [lindex $rcas_pads 3] - 1.0}]
load dac -silent
via1 $x_rcas $y_rcas_low
vwire m2 $x_rcas [expr {$y_row_b + $gate_bar}] $y_rcas_low 0.4
foreach y [list $y_ped $y_row_a $y_row_b] right [list $ped_right $row_right $row_right] {
    hwire m1 [expr {$y + $gate_bar}] [expr {$x_rcas - 0.19}] $right 0.23
    via1 $x_rcas [expr {$y + $gate_bar}]
}

# ------------------------------------------------------------------------------
# Right edge: n1, vss and vdd
# ------------------------------------------------------------------------------
set right_edge [expr {max($array_right, $row_right, $ped_right + 1.0)}]
set x_n1  [expr {$right_edge + 1.5}]
set x_vss [expr {$right_edge + 3.0}]
set x_vdd [expr {$right_edge + 5.0}]
set switch_span [lsort -real $switch_span]
set switch_left [expr {[lindex $switch_span 0] - 0.6}]

# pedestal drains and the xmo drains
hwire m2 [expr {$y_ped - $bar_lower}] [expr {$ped_left - 0.3}] [expr {$x_n1 + 0.2}] 0.4
hwire m2 $y_n1_bar  $switch_left [expr {$x_n1 + 0.2}] 0.4
hwire m2 $y_vss_bar $switch_left [expr {$x_vss + 0.2}] 0.4
via2 $x_n1 [expr {$y_ped - $bar_lower}]
via2 $x_n1 $y_n1_bar
vwire m3 $x_n1 [expr {$y_n1_bar - 0.2}] [expr {$y_ped - $bar_lower + 0.2}] 0.4

# kit row rails out to the straps
hwire m1 $y_kit $row_right [expr {$x_vss + 0.3}] 0.48
hwire m1 [expr {$y_kit + 2.72}] $row_right [expr {$x_vdd + 0.3}] 0.48
foreach {xs y} [list $x_vss $y_kit $x_vdd [expr {$y_kit + 2.72}]] {
    via1 $xs $y
    via2 $xs $y
    via3 $xs $y
}
via2 $x_vss $y_vss_bar
via3 $x_vss $y_vss_bar

# vdd: array rails and the pedestal tap
hwire m1 $y_ped_tap [expr {$ped_left - 0.1}] [expr {$x_vdd + 0.3}] 0.4
foreach y [list [expr {$y_vdd_low - 0.4}] [expr {$y_vdd_high + 0.4}]] {
    hwire m1 $y [expr {$array_right - 0.5}] [expr {$x_vdd + 0.3}] 0.8
}
foreach y [list [expr {$y_vdd_low - 0.4}] [expr {$y_vdd_high + 0.4}] $y_ped_tap] {
    via1 $x_vdd $y
    via2 $x_vdd $y
    via3 $x_vdd $y
}

# n-well over the cascodes, switches and the kit row's upper half
rect nwell [expr {$array_left - 0.3}] [expr {$y_kit + 1.305}] [expr {$right_edge + 0.3}] -2.0

# ------------------------------------------------------------------------------
# Decoder inputs
# ------------------------------------------------------------------------------
set x_input_left [expr {$row_left - 1.5}]
foreach net $input_nets {
    set xs [lsort -real $input_span($net)]
    set left [expr {$net in {m0 m1 m2 m3} ? $x_input_left : [lindex $xs 0] - 0.3}]
    hwire m3 $y_input($net) $left [expr {[lindex $xs end] + 0.3}] 0.4
}

# ------------------------------------------------------------------------------
# Reference cascode and the gate lines over the array
# ------------------------------------------------------------------------------
# The reference's cascode is a 170-finger diode on ibias over the array,
# fed by the reference columns' channel tracks. Above it the column gate
# lines end on two metal4 lines, vg for the units and the pedestal and
# ibias for the reference, so vg stays at the far end from the switches.
set y_ref [expr {$y_vdd_high + 3.4}]
set y_sref_bar  [expr {$y_ref - $bar_lower}]
set y_ibias_bar [expr {$y_ref - $bar_upper}]
set ref_strips [fet_row dac_cascode $x_mid $y_ref $y_sref_bar $y_ibias_bar]
set ref_left  [lindex $ref_strips 0]
set ref_right [lindex $ref_strips end]
set x_tie [expr {$ref_left - 0.8}]
set x_ib  [expr {$ref_left - 1.6}]
set y_vg     [expr {$y_ref + 2.4}]
set y_ibias  [expr {$y_ref + 3.2}]
set y_ref_tap [expr {$y_ref + 1.3}]

# sref tracks up to the source bar
set sref_x {}
foreach a {1 5} {
    lassign $sref_track($a) xt ylow
    vwire m2 $xt $ylow [expr {$y_sref_bar + 0.2}] 0.26
    lappend sref_x $xt
}
set sref_x [lsort -real $sref_x]
hwire m2 $y_sref_bar [expr {min($ref_left, [lindex $sref_x 0]) - 0.3}] \
    [expr {max($ref_right, [lindex $sref_x end]) + 0.3}] 0.4

# gate bar tied to the drain bar, which rises to the ibias line
hwire m2 $y_ibias_bar [expr {$x_ib - 0.2}] [expr {$ref_right + 0.3}] 0.4
hwire m1 [expr {$y_ref + $gate_bar}] [expr {$x_tie - 0.115}] [expr {$ref_right + 0.1}] 0.23
vwire m1 $x_tie $y_ibias_bar [expr {$y_ref + $gate_bar}] 0.23
via1 $x_tie $y_ibias_bar
via2 $x_ib $y_ibias_bar
vwire m3 $x_ib $y_ibias_bar $y_ibias 0.4
via3 $x_ib $y_ibias

# well tap over the row, and the well under it
rect nsubdiff [expr {$ref_left - 0.3}] [expr {$y_ref_tap - 0.25}] [expr {$ref_right + 0.3}] [expr {$y_ref_tap + 0.25}]
rect nsc      $ref_left [expr {$y_ref_tap - 0.085}] $ref_right [expr {$y_ref_tap + 0.085}]
rect li       [expr {$ref_left - 0.08}] [expr {$y_ref_tap - 0.085}] [expr {$ref_right + 0.08}] [expr {$y_ref_tap + 0.085}]
rect viali    $ref_left [expr {$y_ref_tap - 0.085}] $ref_right [expr {$y_ref_tap + 0.085}]
hwire m1 $y_ref_tap [expr {$ref_left - 0.1}] [expr {$x_vdd + 0.3}] 0.4
via1 $x_vdd $y_ref_tap
via2 $x_vdd $y_ref_tap
via3 $x_vdd $y_ref_tap
rect nwell [expr {$ref_left - 1.0}] [expr {$y_vdd_high}] [expr {$ref_right + 1.0}] [expr {$y_ref_tap + 0.55}]

# column gate lines
for {set j 1} {$j <= $columns} {incr j} {
    set line [expr {$j - 1 in {1 5} ? $y_ibias : $y_vg}]
    vwire m3 $x($j) [expr {$row_pitch + 0.15}] [expr {$line + 0.25}] 0.4
    via3 $x($j) $line
}

# xrcas to the ibias line
via1 $x_rcas $y_rcas_high
via2 $x_rcas $y_rcas_high
vwire m3 $x_rcas $y_rcas_high [expr {$y_ibias + 0.25}] 0.4
via3 $x_rcas $y_ibias

# ------------------------------------------------------------------------------
# Gate-line filter, power-down pull-up and their inverters
# ------------------------------------------------------------------------------
# One row of guarded devices. Drains and sources go down to metal2 tracks
# under the row, gates go up to tracks over it. vg and ibias leave the
# lower tracks for their metal4 lines at a single point each.
set lower_nets {vss vdd ibias vg lpg}
set upper_nets {filter_on filter_off pdb lpg ibias}
set index 0
foreach net $lower_nets {
    set y_low($net) [expr {$y_ref + 4.0 + $index * 0.6}]
    set low_span($net) {}
    incr index
}
set index 0
foreach net $upper_nets {
    set y_high($net) [expr {$y_ref + 19.1 + $index * 0.6}]
    set high_span($net) {}
    incr index
}
set y_ring_bottom [expr {$y_ref + 7.0}]
set y_top [expr {$y_ref + 22.6}]

set x_device [expr {$x(2) + 3.0}]
set filter {
    dac_lb vdd   lpg   ibias      vdd
    dac_bp ibias vg    filter_on  vdd
    dac_pd vdd   ibias pdb        vdd
    dac_ld ibias lpg   lpg        vss
    dac_lp vg    ibias lpg        vss
    dac_bn ibias vg    filter_off vss
}
foreach {cell left right gate body} $filter {
    set box  [cell_bbox $cell *]
    set ring [cell_bbox $cell nsubdiffcont,psubdiffcont]
    set xd [expr {$x_device - [lindex $box 0]}]
    set yd [expr {$y_ring_bottom - [lindex $ring 1]}]
    place $cell $xd $yd
    set device_right($cell) [expr {$xd + [lindex $box 2]}]
    set x_device [expr {$device_right($cell) + 2.0}]

    foreach strip $shape($cell,strips) net [list $left $right] {
        set sx [expr {$xd + $strip}]
        vwire m1 $sx $y_low($net) [expr {$yd + $shape($cell,bottom)}] 0.23
        slim_via $sx $y_low($net)
        lappend low_span($net) $sx
    }
    set gx [expr {$xd + [lindex $shape($cell,gates) 0]}]
    vwire m1 $gx [expr {$yd + $shape($cell,gate_y)}] $y_high($gate) 0.23
    slim_via $gx $y_high($gate)
    lappend high_span($gate) $gx

    # body tie from the ring's lower left corner
    set tx [expr {$xd + [lindex $ring 0] + 0.085}]
    set ty [expr {$yd + [lindex $ring 1] + 0.085}]
    mcon $tx $ty
    vwire m1 $tx $y_low($body) $ty 0.29
    slim_via $tx $y_low($body)
    lappend low_span($body) $tx
}

# joins of the nets on both sides of the row
set x_ibias_join [expr {$device_right(dac_lb) + 1.0}]
set x_lpg_join   [expr {$device_right(dac_pd) + 1.0}]
foreach {net xj} [list ibias $x_ibias_join lpg $x_lpg_join] {
    via2 $xj $y_low($net)
    via2 $xj $y_high($net)
    lappend low_span($net) $xj
    lappend high_span($net) $xj
}
vwire m3 $x_lpg_join $y_low(lpg) $y_high(lpg) 0.4
vwire m3 $x_ibias_join [expr {$y_ibias - 0.25}] $y_high(ibias) 0.4
via3 $x_ibias_join $y_ibias
set x_vg_drop $x(3)
via2 $x_vg_drop $y_low(vg)
vwire m3 $x_vg_drop $y_vg $y_low(vg) 0.4
lappend low_span(vg) $x_vg_drop

# inverters of pd and filter_on, the second mirrored so that pd leaves last
set x_kit [expr {$x_device + 0.5}]
set y_kit_top [expr {$y_ref + 8.0}]
kit tapvpwrvgnd_1 $x_kit $y_kit_top
kit inv_1 [expr {$x_kit + $site}] $y_kit_top
kit inv_1 [expr {$x_kit + 4 * $site}] $y_kit_top 1
kit tapvpwrvgnd_1 [expr {$x_kit + 7 * $site}] $y_kit_top
set x_kit_end [expr {$x_kit + 8 * $site}]
set kit_points [list \
    filter_on  [pin_at inv_1 [expr {$x_kit + $site}] $y_kit_top A] \
    filter_off [pin_at inv_1 [expr {$x_kit + $site}] $y_kit_top Y] \
    pdb        [pin_at inv_1 [expr {$x_kit + 4 * $site}] $y_kit_top Y 1] \
    pd         [pin_at inv_1 [expr {$x_kit + 4 * $site}] $y_kit_top A 1]]
foreach {net point} $kit_points {
    pin_via $point
    lassign $point px ym yv
    set reach [expr {$net eq "pd" ? $y_top : $y_high($net) + 0.16}]
    vwire m2 $px $yv $reach 0.26
    if {$net ne "pd"} {lappend high_span($net) $px}
    set kit_x($net) $px
}
hwire m1 $y_kit_top [expr {$x_kit - 0.45}] $x_kit_end 0.48
hwire m1 [expr {$y_kit_top + 2.72}] $x_kit [expr {$x_kit_end + 0.45}] 0.48
vwire m1 [expr {$x_kit - 0.3}] $y_low(vss) $y_kit_top 0.3
slim_via [expr {$x_kit - 0.3}] $y_low(vss)
vwire m1 [expr {$x_kit_end + 0.3}] $y_low(vdd) [expr {$y_kit_top + 2.72}] 0.3
slim_via [expr {$x_kit_end + 0.3}] $y_low(vdd)

# filter_on out to the top edge
set x_fon_port [expr {$kit_x(filter_on) - 1.0}]
via2 $x_fon_port $y_high(filter_on)
vwire m3 $x_fon_port $y_high(filter_on) $y_top 0.4
lappend high_span(filter_on) $x_fon_port

# tracks, the supplies out to the straps
foreach net $lower_nets {
    set xs [lsort -real $low_span($net)]
    set right [lindex $xs end]
    if {$net eq "vss"} {set right $x_vss}
    if {$net eq "vdd"} {set right $x_vdd}
    hwire m2 $y_low($net) [expr {[lindex $xs 0] - 0.2}] [expr {$right + 0.2}] 0.3
}
foreach net $upper_nets {
    set xs [lsort -real $high_span($net)]
    hwire m2 $y_high($net) [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] 0.3
}
foreach {xs net} [list $x_vss vss $x_vdd vdd] {
    via2 $xs $y_low($net)
    via3 $xs $y_low($net)
}

# gate and reference lines
hwire m4 $y_vg [expr {$x(1) - 0.3}] [expr {$x($columns) + 0.3}] 0.4
hwire m4 $y_ibias [expr {$x_rcas - 0.3}] [expr {max($x(6), $x_ibias_join) + 0.3}] 0.4

# supply straps
vwire m4 $x_vss [expr {$y_kit - 0.3}] [expr {$y_low(vss) + 0.3}] 1.2
vwire m4 $x_vdd [expr {$y_kit + 2.72 - 0.3}] [expr {$y_low(vdd) + 0.3}] 1.2

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
load dac -silent
foreach bit {0 1 2 3} {
    label_port b$bit m2 $bit_x(b$bit) [expr {$y_bottom + 0.3}]
}
foreach net {m0 m1 m2 m3} {
    label_port $net m3 [expr {$x_input_left + 0.3}] $y_input($net)
}
label_port pd        m2 $kit_x(pd) [expr {$y_top - 0.3}]
label_port filter_on m3 $x_fon_port [expr {$y_top - 0.3}]
label_port ibias     m4 [expr {$x_rcas}] $y_ibias
label_port n1        m3 $x_n1 [expr {($y_n1_bar + $y_ped - $bar_lower) / 2.0}]
label_port vdd       m4 $x_vdd [expr {$y_kit + 5.0}]
label_port vss       m4 $x_vss [expr {$y_kit + 5.0}]

# ------------------------------------------------------------------------------
# Input register
# ------------------------------------------------------------------------------
# One row of kit cells: the pd inverter and the clock gate, then the eight
# flops in code order, with taps between. Codes and the clock enter from
# below, the bits leave upward, and the gated clock runs on metal3 under
# the row.
set top dac_register
load dac_register -silent
set y_code   -2.6
set y_clock  -1.0
set y_bits    4.2
set order {tapvpwrvgnd_1 inv_1 dlclkp_1 dfxtp_1 dfxtp_1 tapvpwrvgnd_1 dfxtp_1 dfxtp_1 dfxtp_1
           tapvpwrvgnd_1 dfxtp_1 dfxtp_1 dfxtp_1 tapvpwrvgnd_1}
set xk 0.0
set flop 0
set bits {b0 b1 b2 b3 m0 m1 m2 m3}
set clock_span {}
foreach cell $order {
    kit $cell $xk 0.0
    switch $cell {
        inv_1 {
            set x_inverter $xk
            set point [pin_at inv_1 $xk 0.0 A]
            pin_via $point
            vwire m2 [lindex $point 0] $y_code [lindex $point 2] 0.26
            set x_pd [lindex $point 0]
            pin_contact [list [expr {$xk + 0.885}] 0.7]
        }
        dlclkp_1 {
            # pdb from the inverter to GATE on metal1, under the CLK bar
            set gate [pin_at dlclkp_1 $xk 0.0 GATE]
            pin_contact $gate
            hwire m1 0.7 [expr {$x_inverter + 0.885}] [lindex $gate 0] 0.23

            # clk onto the kit's metal1 CLK pin
            set x_clk [expr {$xk + 0.23}]
            rect m1 [expr {$x_clk - 0.13}] 1.03 [expr {$x_clk + 0.13}] 1.35
            slim_via $x_clk 1.19
            vwire m2 $x_clk $y_code 1.19 0.26

            set point [pin_at dlclkp_1 $xk 0.0 GCLK]
            pin_via $point
            vwire m2 [lindex $point 0] [expr {$y_clock - 0.185}] [lindex $point 2] 0.26
            slim_via2 [lindex $point 0] $y_clock
            lappend clock_span [lindex $point 0]
        }
        dfxtp_1 {
            set point [pin_at dfxtp_1 $xk 0.0 CLK]
            pin_via $point
            vwire m2 [lindex $point 0] [expr {$y_clock - 0.185}] [lindex $point 2] 0.26
            slim_via2 [lindex $point 0] $y_clock
            lappend clock_span [lindex $point 0]

            set point [pin_at dfxtp_1 $xk 0.0 D]
            pin_via $point
            vwire m2 [lindex $point 0] $y_code [lindex $point 2] 0.26
            set x_code($flop) [lindex $point 0]

            set point [pin_at dfxtp_1 $xk 0.0 Q]
            pin_via $point
            vwire m2 [lindex $point 0] [lindex $point 2] $y_bits 0.26
            set x_bit([lindex $bits $flop]) [lindex $point 0]
            incr flop
        }
    }
    set xk [expr {$xk + [dict get $kit_width $cell]}]
}
set clock_span [lsort -real $clock_span]
hwire m3 $y_clock [expr {[lindex $clock_span 0] - 0.3}] [expr {[lindex $clock_span end] + 0.3}] 0.4

load dac_register -silent
for {set k 0} {$k < 8} {incr k} {
    label_port code$k m2 $x_code($k) [expr {$y_code + 0.3}]
}
label_port clk m2 $x_clk [expr {$y_code + 0.3}]
label_port pd  m2 $x_pd  [expr {$y_code + 0.3}]
foreach net $bits {
    label_port $net m2 $x_bit($net) [expr {$y_bits - 0.3}]
}
hwire m1 0.0  0.0 $xk 0.48
hwire m1 2.72 0.0 $xk 0.48
label_port vdd m1 [expr {$xk / 2.0}] 2.72
label_port vss m1 [expr {$xk / 2.0}] 0.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
foreach cell {dac dac_register} {
    load $cell
    select top cell
    save $cell
    gds write $cell.gds
    lef write $cell.lef
}
quit -noprompt
