# ==============================================================================
# replica.tcl  Placement and wiring of the trimmed replica RC
# ==============================================================================
# Run from build/layout/replica with the kit's magicrc. Every device comes
# from the kit's generators, one cell per size, and is placed and wired below.

snap internal
set grid 200

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc via4 {x y} {square m4 $x $y 1.18; square m5 $x $y 1.42; square via4 $x $y 1.18}

proc place {cell x y} {
    load replica -silent
    getcell $cell child 0 0 parent [internal $x] [internal $y]
}

# ------------------------------------------------------------------------------
# Transistor with its terminals brought out
# ------------------------------------------------------------------------------
# The device sits in its own guard ring, and source and body share one net in
# every device here. The drain contact rises and jogs outward to a via on the
# given side, the other contact is tied to the ring, the gate drops to a via
# drop um below the ring, and the ring has a via on its left side. Returns the
# drain, gate and ring via points.
proc fet {cell x y side drop} {
    if {[string match *header* $cell]} {
        set diffc pdiffc; set tap nsubdiffcont
    } else {
        set diffc ndiffc; set tap psubdiffcont
    }
    set contacts [cell_bbox $cell $diffc]
    set gate     [cell_bbox $cell polycont]
    set ring     [cell_bbox $cell $tap]
    place $cell $x $y

    set xleft  [expr {$x + [lindex $contacts 0] + 0.085}]
    set xright [expr {$x + [lindex $contacts 2] - 0.085}]
    if {$side eq "left"} {
        set xd $xleft; set xs $xright; set out -1
    } else {
        set xd $xright; set xs $xleft; set out 1
    }
    set ytop   [expr {$y + [lindex $contacts 3]}]
    set yring  [expr {$y + [lindex $ring 3] - 0.085}]
    set yjog   [expr {$y + [lindex $ring 3] + 0.8}]
    set ylow   [expr {$y + [lindex $ring 1] - $drop}]

    # drain
    set xvia [expr {$xd + $out * 1.8}]
    vwire m1 $xd [expr {$ytop - 0.2}] [expr {$yjog + 0.2}] 0.23
    hwire m1 $yjog [expr {$xd - $out * 0.115}] [expr {$xvia + $out * 0.19}] 0.4
    via1 $xvia $yjog

    # source to the ring
    vwire m1 $xs [expr {$ytop - 0.2}] [expr {$yring + 0.145}] 0.23
    mcon $xs $yring

    # gate
    set xg [expr {$x + ([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set yg [expr {$y + ([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    vwire m1 $xg $ylow $yg 0.29
    via1 $xg $ylow

    # ring
    set xr [expr {$x + [lindex $ring 0] + 0.085}]
    mcon $xr $y
    via1 $xr $y

    return [list [list $xvia $yjog] [list $xg $ylow] [list $xr $y]]
}

# m2 from a device's via to a vertical metal4 line, through via2 and via3
proc to_line {point x_line} {
    lassign $point x y
    hwire m2 $y $x_line $x 0.4
    via2 $x_line $y
    via3 $x_line $y
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# port lines on metal4 along the left edge
set y_bottom      1.0
set y_top         229.0
set vss_x         2.5
set trim_x0       7.0
set trim_pitch    3.0
set pd_x          22.0
set reset_x       25.0
set vdd_x         28.5

# capacitor array: a ring of dummies around two tiers of 14 columns of four
# units, the bank's switch tracks between the lower ring row and the units,
# and the top-plate buses in the gap between the tiers
set unit_w        8.36
set dx            11.42
set dy            9.96
set mid_half      7.8
set array_x0      77.11
set ring_low_y    15.0
set row_y0        35.0
set track_y0      21.0
set track_pitch   2.0
set vtap_offset   2.6
set vrep_x        70.0
set vtap_bus_x    256.5

# resistor row along the top edge, pads 43.81 from the unit's centre
set row_x0        90.8
set row_pitch     4.0
set row_y         182.0
set pad           43.81
set y_rtop        [expr {$row_y - $pad}]
set y_dtop        [expr {$row_y + $pad}]

# lines between the array and the row
set y_tie         125.0
set y_vtap        128.0
set y_vrep        134.0
set x_right       258.5

proc column_x {column} {
    global array_x0 dx
    return [expr {$array_x0 + ($column + 1) * $dx}]
}
proc row_y {row} {
    global row_y0 dy mid_half
    if {$row < 4} {
        return [expr {$row_y0 + $row * $dy}]
    }
    return [expr {$row_y0 + ($row - 1) * $dy + 2 * $mid_half}]
}
set y_mid [expr {[row_y 3] + $mid_half}]

load replica -silent

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Each position holds one 145 fF unit: F fixed part and t its trim piece (vrep
# over vss), T tap (vtap over vss), 0 to 4 bank bits (vrep over the bit's
# switch), x a dummy shorted to its column's bottom plate. Rows are listed
# from the top. The four units of a column in one tier share their top plate,
# joined by a metal4 strip over the plate contacts that runs to the gap between
# the tiers, and their bottom plate, joined by a metal4 strip at the right edge
# that runs away from that gap, to the ring or to the bit's track. Dummies sit
# at the outer end of a column, beyond the reach of its top strip.
set trim_w 6.02
set plan {
    TxTFTFTTFTFTFT
    TFTFTFTTFTFTFT
    TFTFTFTTFTFTFT
    TFTFTtTTFTFTFT
    044312TFTF344T
    x44312TFTF344T
    x443x2TFTF344T
    x443x2xxTx344x
}
set columns 14
set rows    8
device replica_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit_w l $unit_w ccov 2]
device replica_trim sky130_fd_pr__cap_mim_m3_1 [list w $trim_w l $trim_w ccov 2]

set top_offset    -0.73
set bottom_offset [expr {$unit_w / 2.0 + 0.67}]
set strip_w       0.34
set half_plate    [expr {$unit_w / 2.0 + 0.75}]
set half_height   [expr {$unit_w / 2.0 + 0.2}]

proc dummy {x y} {
    global top_offset bottom_offset
    place replica_unit $x $y
    hwire m4 $y [expr {$x + $top_offset - 0.2}] [expr {$x + $bottom_offset + 0.24}] 0.5
}

set vrep_last 0
set vtap_first 1e9
for {set column 0} {$column < $columns} {incr column} {
    set cx [column_x $column]
    foreach tier {lower upper} inner {3 4} outward {-1 1} {
        set net ""
        set reach ""
        set beyond 0
        for {set step 0} {$step < 4} {incr step} {
            set row [expr {$inner + $outward * $step}]
            set cy [row_y $row]
            set token [string index [lindex $plan [expr {$rows - 1 - $row}]] $column]
            if {$token eq "x"} {
                dummy $cx $cy
                set beyond 1
                continue
            }
            if {$beyond} {
                error "column $column: a unit lies beyond a dummy"
            }
            set kind [expr {$token eq "T" ? "vtap" : "vrep"}]
            if {$net ne "" && $kind ne $net} {
                error "column $column mixes top plates in its $tier tier"
            }
            set net $kind
            if {$token eq "t"} {
                place replica_trim $cx $cy
                set stripe [expr {$trim_w / 2.0 - 0.38}]
                hwire m4 $cy [expr {$cx + $trim_w / 2.0 + 0.43}] [expr {$cx + $bottom_offset + 0.24}] 0.48
            } else {
                place replica_unit $cx $cy
                set stripe [expr {$unit_w / 2.0 - 0.38}]
            }
            set reach [expr {$cy + $outward * $stripe}]
        }

        # top strip to the gap, onto the vrep bus or up to a vtap line
        set x [expr {$cx + $top_offset}]
        if {$net eq "vrep"} {
            vwire m4 $x $reach [expr {$y_mid - $outward * 0.25}] $strip_w
            set vrep_last [expr {max($vrep_last, $x)}]
        } else {
            set ypad [expr {$y_mid + $outward * $vtap_offset}]
            vwire m4 $x $reach $ypad $strip_w
            via4 $x $ypad
            set vtap_first [expr {min($vtap_first, $x)}]
        }
    }
}

# buses in the gap between the tiers
hwire m4 $y_mid [expr {$vrep_x - 0.25}] [expr {$vrep_last + 0.17}] 0.5
foreach side {-1 1} {
    hwire m5 [expr {$y_mid + $side * $vtap_offset}] [expr {$vtap_first - 0.8}] [expr {$vtap_bus_x + 0.8}] 1.6
}
vwire m5 $vtap_bus_x [expr {$y_mid - $vtap_offset - 0.8}] [expr {$y_vtap + 0.71}] 1.6

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
# The ring's bottom plates are bridged on metal3 into one vss ring, except on
# the left between the lower ring row and the units, where the bank tracks
# leave the array.
set ring_high_y [expr {[row_y [expr {$rows - 1}]] + $dy}]
for {set column -1} {$column <= $columns} {incr column} {
    set cx [column_x $column]
    foreach cy [list $ring_low_y $ring_high_y] {
        dummy $cx $cy
        if {$column < $columns} {
            rect m3 [expr {$cx + $half_plate}] [expr {$cy - $half_height}] \
                [expr {$cx + $dx - $half_plate}] [expr {$cy + $half_height}]
        }
    }
}
foreach column [list -1 $columns] {
    set cx [column_x $column]
    for {set row 0} {$row < $rows} {incr row} {
        dummy $cx [row_y $row]
    }
    set ystart [expr {$column < 0 ? [row_y 0] : $ring_low_y}]
    rect m3 [expr {$cx - $half_plate}] [expr {$ystart + $half_height}] \
        [expr {$cx + $half_plate}] [expr {$ring_high_y - $half_height}]
}

# ------------------------------------------------------------------------------
# Bottom plates
# ------------------------------------------------------------------------------
# bottom-plate net of each column in the lower tier; the upper tier is vss
set lower_nets {b0 b4 b4 b3 b1 b2 vss vss vss vss b3 b4 b4 vss}
set bottom_w 0.48
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {[column_x $column] + $bottom_offset}]
    vwire m4 $x [expr {[row_y 4] - $half_height}] $ring_high_y $bottom_w
    set net [lindex $lower_nets $column]
    set yupper [expr {[row_y 3] + $half_height}]
    if {$net eq "vss"} {
        vwire m4 $x $ring_low_y $yupper $bottom_w
    } else {
        set bit [string index $net 1]
        set ytrack [expr {$track_y0 + $bit * $track_pitch}]
        vwire m4 $x [expr {$ytrack - 0.25}] $yupper $bottom_w
        via3 $x $ytrack
        set last($bit) $x
    }
}

# ------------------------------------------------------------------------------
# Bank switches
# ------------------------------------------------------------------------------
# One switch a bit, left of the array and below the tracks. Drains rise to
# the bit's track, gates drop to a metal3 stub from the bit's trim line, and
# the rings share one vss line to the lower ring row.
set switch_x0    36.0
set switch_pitch 6.0
set switch_y     12.0
set widths       {1 1 1 2 4}
foreach width [lsort -unique $widths] {
    device replica_switch$width sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 1 topc 0 botc 1]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$switch_x0 + $bit * $switch_pitch}]
    lassign [fet replica_switch[lindex $widths $bit] $x $switch_y left 0.8] drain gate ring

    set ytrack [expr {$track_y0 + $bit * $track_pitch}]
    lassign $drain xd yd
    vwire m2 $xd $yd [expr {$ytrack + 0.2}] 0.4
    via2 $xd $ytrack
    hwire m3 $ytrack [expr {$xd - 0.25}] [expr {$last($bit) + 0.25}] 0.5

    set ystub [expr {$y_bottom + 0.5 + $bit * 1.2}]
    set xtrim [expr {$trim_x0 + $bit * $trim_pitch}]
    lassign $gate xg yg
    vwire m2 $xg [expr {$ystub - 0.2}] $yg 0.4
    via2 $xg $ystub
    hwire m3 $ystub [expr {$xtrim - 0.25}] [expr {$xg + 0.2}] 0.5
    via3 $xtrim $ystub

    to_line $ring $vss_x
}

# switch rings to the lower ring row, beside its corner unit
set x_corner [expr {[column_x -1] - $half_plate}]
hwire m2 $switch_y $vss_x [expr {$x_corner - 1.2}] 0.4
rect m3 [expr {$x_corner - 1.6}] [expr {$ring_low_y - $half_height}] \
    [expr {$x_corner + 0.2}] [expr {$switch_y + 0.6}]
via2 [expr {$x_corner - 1.4}] $switch_y

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
# One row of equal units: dummy, 16 charge units, 19 divider units, dummy.
# The charge string runs from the bottom pad of unit 16 (rtop) to the bottom
# pad of unit 1 (vrep), so that vrep is nearest the array's bus. The divider
# runs from the top pad of unit 17 (dtop) to the bottom pad of unit 35 (vss),
# with the tap between units 23 and 24.
device replica_resistor sky130_fd_pr__res_high_po_1p41 {l 85.63 nx 1 guard 0}
for {set index 0} {$index <= 36} {incr index} {
    set rx($index) [expr {$row_x0 + $index * $row_pitch}]
    place replica_resistor $rx($index) $row_y
}

# series straps
for {set index 1} {$index < 16} {incr index} {
    set y [expr {$index % 2 ? $y_dtop : $y_rtop}]
    hwire m1 $y $rx($index) $rx([expr {$index + 1}]) 1.0
}
for {set index 17} {$index < 35} {incr index} {
    set y [expr {$index % 2 ? $y_rtop : $y_dtop}]
    hwire m1 $y $rx($index) $rx([expr {$index + 1}]) 1.0
}

# ends of the strings
vwire m1 $rx(1) [expr {$y_vrep - 0.2}] $y_rtop 0.5
via1 $rx(1) $y_vrep
set x_tap [expr {($rx(23) + $rx(24)) / 2.0}]
vwire m1 $x_tap [expr {$y_vtap - 0.2}] $y_rtop 0.5
via1 $x_tap $y_vtap

# dummies and the divider's foot down to the upper ring row
foreach {index strip} [list 0 [expr {$rx(0) - 2.0}] 36 [expr {$rx(36) + 2.0}]] {
    foreach y [list $y_dtop $y_rtop] {
        hwire m1 $y [expr {min($rx($index), $strip) - 0.25}] [expr {max($rx($index), $strip) + 0.25}] 1.0
    }
    set tie($index) $strip
}
set tie(35) $rx(35)
foreach index {0 35 36} {
    set x $tie($index)
    vwire m1 $x [expr {$y_tie - 0.2}] [expr {$index == 35 ? $y_rtop : $y_dtop}] 0.5
    via1 $x $y_tie
    via2 $x $y_tie
    vwire m3 $x [expr {$ring_high_y + $half_height - 0.2}] [expr {$y_tie + 0.2}] 0.5
}

# ------------------------------------------------------------------------------
# Reset and power-down clamps
# ------------------------------------------------------------------------------
# drains jog right to the vrep riser beside the array
device replica_reset sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 1 topc 0 botc 1}
device replica_clamp sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 1 topc 0 botc 1}
foreach {cell x y line} [list replica_reset 52.0 90.0 $reset_x replica_clamp 59.0 100.0 $pd_x] {
    lassign [fet $cell $x $y right 0.8] drain gate ring
    hwire m2 [lindex $drain 1] [lindex $drain 0] [expr {$vrep_x + 0.2}] 0.4
    to_line $gate $line
    to_line $ring $vss_x
}

# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
# drains jog right, clear of the gate and ring lines that run left
device replica_header sky130_fd_pr__pfet_01v8_hvt {w 10 l 0.35 nf 1 guard 1 topc 0 botc 1}
foreach {y ypad xpad} [list 160.0 $y_rtop $rx(16) 200.0 $y_dtop $rx(17)] {
    lassign [fet replica_header 40.0 $y right 0.8] drain gate ring
    lassign $drain xd yd
    vwire m2 $xd $yd $ypad 0.4
    hwire m2 $ypad [expr {$xd - 0.2}] $xpad 1.0
    via1 $xpad $ypad
    to_line $gate $pd_x
    to_line $ring $vdd_x
}

# ------------------------------------------------------------------------------
# vrep and vtap
# ------------------------------------------------------------------------------
# vrep drops beside the array from the row to the bus between the tiers
hwire m2 $y_vrep [expr {$vrep_x - 0.2}] $rx(1) 0.4
vwire m2 $vrep_x $y_mid $y_vrep 0.4
via2 $vrep_x $y_mid
via3 $vrep_x $y_mid

hwire m2 $y_vtap [expr {$x_tap - 0.2}] $x_right 0.4
via2 $vtap_bus_x $y_vtap
via3 $vtap_bus_x $y_vtap
via4 $vtap_bus_x $y_vtap

# ------------------------------------------------------------------------------
# Port lines and ports
# ------------------------------------------------------------------------------
vwire m4 $vss_x $y_bottom $y_top 3.0
for {set bit 0} {$bit < 5} {incr bit} {
    vwire m4 [expr {$trim_x0 + $bit * $trim_pitch}] $y_bottom $y_top 1.0
}
vwire m4 $pd_x    $y_bottom $y_top 1.0
vwire m4 $reset_x $y_bottom $y_top 1.0
vwire m4 $vdd_x   $y_bottom $y_top 2.0

load replica -silent
set y_label 110.0
label_port vss       m4 $vss_x   $y_label
label_port pd        m4 $pd_x    $y_label
label_port rep_reset m4 $reset_x $y_label
label_port vdd       m4 $vdd_x   $y_label
for {set bit 0} {$bit < 5} {incr bit} {
    label_port trim$bit m4 [expr {$trim_x0 + $bit * $trim_pitch}] $y_label
}
label_port vrep m2 $vrep_x $y_label
label_port vtap m2 [expr {$x_right - 0.5}] $y_vtap

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load replica
select top cell
save replica
gds write replica.gds
lef write replica.lef
quit -noprompt
