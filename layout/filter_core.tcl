# ==============================================================================
# filter_core.tcl  Placement and wiring of the filter core
# ==============================================================================
# Run from build/layout with the kit's magicrc. Every device comes from the
# kit's generators, one cell per size, and is placed and wired below.

snap internal
set grid 200

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc place {cell x y} {
    load filter_core -silent
    getcell $cell child 0 0 parent [internal $x] [internal $y]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# global lines up the left edge on metal4
set vss_x         2.5
set trim_x0       7.0
set trim_pitch    3.0

# bank switches, then the capacitor columns
set switch_x0     26.0
set switch_pitch  6.0
set array_left    57.0

# right-hand channel on metal4
set channel_n3    630.0
set channel_n2    636.0
set channel_out   642.0
set channel_n1    648.0
set channel_width 1.0

# Magic counts metal4 over metal3 inside a MIM as wiring, although the cap
# layer shields it, which added 4.5 % to every unit. A contact stripe of 2 %
# of the plate width leaves 0.3 %.
set mim_cover     2

# track regions above and below each pair of tiers
set track_pitch   2.0
set region        14.0
set mid_gap       3.0

# ------------------------------------------------------------------------------
# Capacitor bank with its switches
# ------------------------------------------------------------------------------
# One pair of tiers shares a metal4 bus in the middle for the common plate.
# The other plate of each column runs outward on a metal4 strip to its net's
# metal3 track above or below the pair. Switch drains and sources rise on
# metal2 along the left edge through every track region of the bank.
proc bank {prefix w trim rows mode nets widths pairs ybase shared_x extend0} {
    global mim_cover vss_x trim_x0 trim_pitch switch_x0 switch_pitch array_left
    global track_pitch region mid_gap

    set hw  [expr {$w / 2.0}]
    set hp  [expr {$hw + 0.2}]
    set dx  [expr {$w + 3.06}]
    set dy  [expr {$w + 1.6}]
    set x0  [expr {$array_left + $hw + 0.93}]
    set unit ${prefix}_unit
    device $unit sky130_fd_pr__cap_mim_m3_1 [list w $w l $w ccov $mim_cover]
    if {$trim > 0} {
        device ${prefix}_trim sky130_fd_pr__cap_mim_m3_1 [list w $trim l $trim ccov $mim_cover]
    }

    if {$mode eq "top"} {
        set shared_offset  -0.73; set shared_width  0.52
        set vary_offset    [expr {$hw + 0.67}]; set vary_width 0.48
    } else {
        set shared_offset  [expr {$hw + 0.67}]; set shared_width 0.48
        set vary_offset    -0.73; set vary_width 0.52
    }

    # switches
    set wmax 0
    foreach width $widths {if {$width > $wmax} {set wmax $width}}
    set ytop [expr {$ybase + 14.0 + $wmax}]
    set xright [expr {$switch_x0 + 4 * $switch_pitch + 1.0}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set width [lindex $widths $bit]
        set cell ${prefix}_switch$bit
        device $cell sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 1 topc 0 botc 1]
        set sx [expr {$switch_x0 + $bit * $switch_pitch}]
        set yc [expr {$ytop - $width / 2.0}]
        place $cell $sx $yc

        # gate down to its trim track
        set ytrim [expr {$ybase + 1.0 + $bit * $track_pitch}]
        set xtrim [expr {$trim_x0 + $bit * $trim_pitch}]
        hwire m3 $ytrim [expr {$trim_x0 - 1.0}] $xright 0.8
        via3 $xtrim $ytrim
        set ypad [expr {$yc - $width / 2.0 - 0.12}]
        set yvia [expr {$ybase + 11.0}]
        vwire m1 $sx $yvia $ypad 0.29
        via1 $sx $yvia
        vwire m2 $sx $ytrim $yvia 0.4
        via2 $sx $ytrim

        # drain left, source right, both up to the tracks
        vwire m1 [expr {$sx - 0.22}] $ytop [expr {$ytop + 1.4}] 0.23
        hwire m1 [expr {$ytop + 1.2}] [expr {$sx - 1.99}] [expr {$sx - 0.105}] 0.4
        via1 [expr {$sx - 1.8}] [expr {$ytop + 1.2}]
        vwire m1 [expr {$sx + 0.22}] $ytop [expr {$ytop + 2.9}] 0.23
        hwire m1 [expr {$ytop + 2.7}] [expr {$sx + 0.105}] [expr {$sx + 1.99}] 0.4
        via1 [expr {$sx + 1.8}] [expr {$ytop + 2.7}]
        if {[lindex $nets 0] eq "vss"} {
            mcon [expr {$sx + 0.22}] [expr {$ytop + 0.63}]
        }
    }

    # pairs of tiers
    set ystart [expr {$ytop + 4.0}]
    set regions {}
    set mids {}
    set pair_index 0
    foreach pair $pairs {
        set tier_b [lindex $pair 0]
        set tier_a [lindex $pair 1]
        set ncol [llength $tier_b]
        set ylow [expr {$ystart + 2.0 * $hp + 1.6}]
        set ymid [expr {$ylow + $region + $rows * $dy - 1.2 + $mid_gap / 2.0}]
        set yhigh [expr {$ymid + $mid_gap / 2.0 + $rows * $dy - 1.2}]
        lappend regions [list $ylow -1] [list $yhigh 1]
        lappend mids $ymid

        # dummy rows beyond both track regions, joined on their outer side
        # and tied through column 0 to that column's dummy
        set yedge [expr {$mid_gap / 2.0 + $rows * $dy - 1.2 + 0.9}]
        foreach side {-1 1} yrow [list [expr {$ystart + $hp}] [expr {$yhigh + $region + $hp}]] {
            set yline [expr {$yrow + $side * ($hp + 0.7)}]
            for {set col 0} {$col < $ncol} {incr col} {
                set cx [expr {$x0 + $col * $dx}]
                place $unit $cx $yrow
                vwire m4 [expr {$cx - 0.73}] $yrow [expr {$yline + $side * 0.2}] 0.52
                vwire m4 [expr {$cx + $hw + 0.67}] $yrow [expr {$yline + $side * 0.2}] 0.48
            }
            hwire m4 $yline [expr {$x0 - 0.99}] [expr {$x0 + ($ncol - 1) * $dx + $hw + 0.91}] 0.4
            vwire m4 [expr {$x0 + $hw + 0.67}] $yrow [expr {$ymid + $side * $yedge}] 0.48
        }
        hwire m4 $ymid [expr {$x0 - $hw - 1.0}] [expr {$shared_x + 0.5}] 1.0

        foreach tier [list $tier_b $tier_a] side {-1 1} {
            if {$side < 0} {
                set ytrack0 [expr {$ylow + $region - 2.0}]
            } else {
                set ytrack0 [expr {$yhigh + 2.0}]
            }
            for {set col 0} {$col < $ncol} {incr col} {
                set token [lindex $tier $col]
                set cx [expr {$x0 + $col * $dx}]

                # dummy column, plates joined beyond the far unit and tied to
                # vss (fixed plate on vss) or to the middle bus (C2, on out)
                if {$token eq "dummy"} {
                    for {set row 0} {$row < $rows} {incr row} {
                        place $unit $cx [expr {$ymid + $side * ($mid_gap / 2.0 + $hp + $row * $dy)}]
                    }
                    set ynear [expr {$ymid + $side * ($mid_gap / 2.0 + $hp)}]
                    set yfar  [expr {$ymid + $side * ($mid_gap / 2.0 + $hp + ($rows - 1) * $dy)}]
                    set yend  [expr {$yfar + $side * ($hp + 0.7)}]
                    if {$mode eq "top"} {
                        set ytrack $ytrack0
                        vwire m4 [expr {$cx + $vary_offset}] $ynear [expr {$ytrack + $side * 0.22}] $vary_width
                        via3 [expr {$cx + $vary_offset}] $ytrack
                        set reach([expr {2 * $pair_index + ($side > 0)}],0) [expr {$cx + $vary_offset}]
                        vwire m4 [expr {$cx + $shared_offset}] $ynear [expr {$yend + $side * 0.2}] $shared_width
                    } else {
                        vwire m4 [expr {$cx + $shared_offset}] $ymid [expr {$yend + $side * 0.2}] $shared_width
                        vwire m4 [expr {$cx + $vary_offset}] $ynear [expr {$yend + $side * 0.2}] $vary_width
                    }
                    hwire m4 $yend [expr {$cx - 0.99}] [expr {$cx + $hw + 0.91}] 0.4
                    continue
                }
                set parts [split $token :]
                set net [lindex $parts 0]
                set count $rows
                if {[llength $parts] > 1} {set count [lindex $parts 1]}
                set trimmed [expr {[lindex $parts 2] eq "t"}]
                for {set row 0} {$row < $count} {incr row} {
                    set cy [expr {$ymid + $side * ($mid_gap / 2.0 + $hp + $row * $dy)}]
                    if {$trimmed && $row == $count - 1} {
                        place ${prefix}_trim $cx $cy
                    } else {
                        place $unit $cx $cy
                    }
                }

                # the trim unit's plate contact sits nearer the centre, so a
                # jog reaches it from the column's strip
                if {$trimmed} {
                    set xcontact [expr {$cx + $trim / 2.0 + 0.67}]
                    hwire m4 $cy [expr {$xcontact - 0.24}] [expr {$cx + $hw + 0.91}] 0.48
                }
                set yfar [expr {$ymid + $side * ($mid_gap / 2.0 + $hp + ($count - 1) * $dy)}]
                set ynear [expr {$ymid + $side * ($mid_gap / 2.0 + $hp)}]
                vwire m4 [expr {$cx + $shared_offset}] $ymid $yfar $shared_width
                set track [lsearch $nets $net]
                set ytrack [expr {$ytrack0 + $side * $track * $track_pitch}]
                vwire m4 [expr {$cx + $vary_offset}] $ynear [expr {$ytrack + $side * 0.22}] $vary_width
                via3 [expr {$cx + $vary_offset}] $ytrack
                set reach([expr {2 * $pair_index + ($side > 0)}],$track) [expr {$cx + $vary_offset}]
            }
        }
        set ystart [expr {$yhigh + $region + 2.0 * $hp + 1.6}]
        incr pair_index
    }

    # tracks, and the switch lines through every region
    set region_index 0
    foreach entry $regions {
        set yedge [lindex $entry 0]
        set side  [lindex $entry 1]
        if {$side < 0} {
            set ytrack0 [expr {$yedge + $region - 2.0}]
        } else {
            set ytrack0 [expr {$yedge + 2.0}]
        }
        for {set track 0} {$track < 6} {incr track} {
            set ytrack [expr {$ytrack0 + $side * $track * $track_pitch}]
            set xstart [expr {$switch_x0 - 4.0}]
            if {$track == 0 && [lindex $nets 0] eq "vss"} {
                set xstart [expr {$vss_x - 1.5}]
                via3 $vss_x $ytrack
            }
            set xend [expr {$switch_x0 + 4 * $switch_pitch + 2.5}]
            if {[info exists reach($region_index,$track)]} {
                set xend [expr {$reach($region_index,$track) + 0.25}]
            }
            if {$track == 0 && $region_index == 0 && $extend0 > 0} {
                set xend [expr {$extend0 + 0.5}]
                via3 $extend0 $ytrack
            }
            hwire m3 $ytrack $xstart $xend 0.5
        }
        incr region_index
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set sx [expr {$switch_x0 + $bit * $switch_pitch}]
        set ymax_d 0; set ymax_s 0
        foreach entry $regions {
            set yedge [lindex $entry 0]
            set side  [lindex $entry 1]
            if {$side < 0} {
                set ytrack0 [expr {$yedge + $region - 2.0}]
            } else {
                set ytrack0 [expr {$yedge + 2.0}]
            }
            set yd [expr {$ytrack0 + $side * ($bit + 1) * $track_pitch}]
            set ys $ytrack0
            via2 [expr {$sx - 1.8}] $yd
            via2 [expr {$sx + 1.8}] $ys
            if {$yd > $ymax_d} {set ymax_d $yd}
            if {$ys > $ymax_s} {set ymax_s $ys}
        }
        vwire m2 [expr {$sx - 1.8}] [expr {$ytop + 1.2}] [expr {$ymax_d + 0.2}] 0.4
        vwire m2 [expr {$sx + 1.8}] [expr {$ytop + 2.7}] [expr {$ymax_s + 0.2}] 0.4
    }
    return [list $ystart $mids $regions]
}

# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------
# Columns of each capacitor interleave the fixed part with the bank bits,
# between dummy columns. A token net:n fills only n units of the column, next
# to the middle bus, and net:n:t makes the farthest of them the trim unit.
load filter_core -silent
set c3 [bank c3 20.46 17.70 2 top {vss b0 b1 b2 b3 b4} {0.5 1 2 4 8} {
    {{dummy vss     b4 vss b3 vss b4 vss b2 b1   vss   b4 vss b3 vss b4 vss dummy}
     {dummy vss:1:t b4 vss b3 vss b4 vss b2 b0:1 vss:1 b4 vss b3 vss b4 vss dummy}}
} 200.0 $channel_n3 0]

set c2 [bank c2 25.06 20.85 2 bottom {n2 t0 t1 t2 t3 t4} {2 4 8 16 32} {
    {{dummy n2     t4 n2 t3 n2 t4 n2 t2 t1   n2 t4 n2 t3 n2 t4 n2 dummy}
     {dummy n2:1:t t4 n2 t3 n2 t4 n2 t2 t0:1 n2 t4 n2 t3 n2 t4 n2 dummy}}
} [expr {[lindex $c3 0] + 6.0}] $channel_out $channel_n2]

set c1 [bank c1 28.29 13.61 3 top {vss b0 b1 b2 b3 b4} {1 2 4 8 16} {
    {{dummy vss   b4 vss b3 vss b4 vss b2 b1      vss b4 vss b3 vss b4 vss   dummy}
     {dummy vss   b4 vss b3 vss b4 vss b1 b2      vss b4 vss b3 vss b4 vss   dummy}}
    {{dummy vss   b4 vss b3 vss b4 vss b2 b0      vss b4 vss b3 vss b4 vss   dummy}
     {dummy dummy b4 vss b3 vss b4 vss b2 vss:2:t vss b4 vss b3 vss b4 dummy dummy}}
} [expr {[lindex $c2 0] + 6.0}] $channel_n1 0]
set ytop [lindex $c1 0]

# ------------------------------------------------------------------------------
# Global lines
# ------------------------------------------------------------------------------
set ybottom 8.0
vwire m4 $vss_x $ybottom $ytop 3.0
for {set bit 0} {$bit < 5} {incr bit} {
    vwire m4 [expr {$trim_x0 + $bit * $trim_pitch}] $ybottom $ytop 1.0
}

# channel lines from each node's bus down to the resistor rows
set yn3  [lindex [lindex $c3 1] 0]
set yout [lindex [lindex $c2 1] 0]
set yn2  [expr {[lindex [lindex [lindex $c2 2] 0] 0] + $region - 2.0}]
set yn1  [lindex [lindex $c1 1] 1]

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
# One row of equal units: dummy, R1, R2, R3, dummy, then dummy, Rf and Rg in
# common centroid (F G G F F G G F), dummy. Dummies are shorted to vss.
device resistor sky130_fd_pr__res_high_po_1p41 {l 85.63 nx 1 guard 0}
set row_x0    500.0
set row_pitch 4.0
set row_y     60.0
set pad       43.81
set ytop_pad    [expr {$row_y + $pad}]
set ybottom_pad [expr {$row_y - $pad}]
set roles {dummy r1 r2a r2b r3a r3b dummy dummy f g g f f g g f dummy}
set index 0
foreach role $roles {
    set rx($index) [expr {$row_x0 + $index * $row_pitch}]
    place resistor $rx($index) $row_y
    incr index
}

# lines under and over the row
set y_vss   10.0
set y_outs  12.5
set y_n3    108.0
set y_n2    111.0
set y_n1    114.0
set y_fb    117.0
hwire m2 $y_vss  [expr {$vss_x - 1.5}] [expr {$rx(16) + 2.5}] 1.0
via2 $vss_x $y_vss
via3 $vss_x $y_vss
hwire m2 $y_outs $rx(7) [expr {$channel_out + 0.5}] 1.0
via2 $channel_out $y_outs
via3 $channel_out $y_outs

# tops
hwire m1 $ytop_pad $rx(1) $rx(2) 1.0
hwire m1 $ytop_pad $rx(3) $rx(4) 1.0
hwire m1 $ytop_pad $rx(8) $rx(15) 1.0
foreach {node x y channel} [list \
        n3 $rx(5) $y_n3 $channel_n3 \
        n2 [expr {($rx(3) + $rx(4)) / 2.0}] $y_n2 $channel_n2 \
        n1 [expr {($rx(1) + $rx(2)) / 2.0}] $y_n1 $channel_n1] {
    vwire m1 $x $ytop_pad [expr {$y + 0.2}] 0.5
    via1 $x $y
    hwire m2 $y $x [expr {$channel + 0.5}] 1.0
    via2 $channel $y
    via3 $channel $y
}
set x_fb [expr {($rx(11) + $rx(12)) / 2.0}]
vwire m1 $x_fb $ytop_pad [expr {$y_fb + 0.2}] 0.5
via1 $x_fb $y_fb

# bottoms
hwire m1 $ybottom_pad $rx(2) $rx(3) 1.0
hwire m1 $ybottom_pad $rx(4) $rx(5) 1.0
foreach index {1 9 10 13 14} {
    vwire m1 $rx($index) $y_vss $ybottom_pad 0.5
    via1 $rx($index) $y_vss
}
foreach index {8 11 12 15} {
    vwire m1 $rx($index) $y_outs $ybottom_pad 0.5
    via1 $rx($index) $y_outs
}

# dummies, both ends on vss
foreach {first second strip} [list 0 0 [expr {$rx(0) - 2.0}] 6 7 [expr {$rx(6) + 2.0}] 16 16 [expr {$rx(16) + 2.0}]] {
    foreach y [list $ytop_pad $ybottom_pad] {
        hwire m1 $y [expr {min($rx($first), $strip) - 0.25}] [expr {max($rx($second), $strip) + 0.25}] 1.0
    }
    vwire m1 $strip $y_vss $ytop_pad 0.5
    via1 $strip $y_vss
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
vwire m4 $channel_n3  $y_n3   $yn3  $channel_width
vwire m4 $channel_n2  $y_n2   $yn2  $channel_width
vwire m4 $channel_out $y_outs $yout $channel_width
vwire m4 $channel_n1  $y_n1   $yn1  $channel_width
vwire m4 $channel_n1  $y_n1   [lindex [lindex $c1 1] 0]  $channel_width

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------
# Devices sit in two rows, NMOS below and PMOS above, with one metal4 track
# a net between the rows. Each device has a strip of risers on metal3 at its
# left for gate, source, drain and body; fingers are joined by a metal1 gate
# bar and by metal2 source and drain bars under the device.
set rising {}
set amp_nets {vdd vss ibias pdb pd vbc degb tail d1 d2 s3 s4 deg3 deg4 outf cz inp inn g7 amp_enable enb}
set amp_x0     52.0
set track_y0   72.0
set amp_pitch  2.4
set nmos_y     45.0
set pmos_y     140.0
set index 0
foreach net $amp_nets {
    set track($net) [expr {$track_y0 + $index * $amp_pitch}]
    set span($net) {}
    incr index
}
foreach net {outf ibias pd amp_enable vdd} {lappend span($net) [expr {$amp_x0 + 0.5}]}

proc riser {x y net} {
    global track rising span
    lappend span($net) $x
    if {$y < $track($net)} {lappend rising $x}
    vwire m3 $x $y $track($net) 0.4
    via3 $x $track($net)
}

# PMOS risers come down where no NMOS riser goes up
proc clear_of_rising {positions} {
    global rising
    foreach x $positions {
        foreach other $rising {
            if {abs($x - $other) < 0.9} {return 0}
        }
    }
    return 1
}

# place a transistor at the cursor and wire its terminals to the tracks
proc fet {name generator w l nf drain gate source body} {
    global cursor row_y
    set finger [expr {double($w) / $nf}]
    device $name $generator [list w $finger l $l nf $nf guard 1 topc 1 botc 0]
    if {[string match *pfet* $generator]} {
        set diffc pdiffc; set tap nsubdiffcont
    } else {
        set diffc ndiffc; set tap psubdiffcont
    }
    set contacts [cell_bbox $name $diffc]
    set gates    [cell_bbox $name polycont]
    set ring     [cell_bbox $name $tap]

    set x [expr {$cursor + 6.0 - [lindex $ring 0]}]
    set ring_left [expr {$x + [lindex $ring 0]}]
    while {![clear_of_rising [list [expr {$ring_left - 5.5}] [expr {$ring_left - 4.3}] \
            [expr {$ring_left - 3.1}] [expr {$ring_left - 1.9}]]]} {
        set x [expr {$x + 0.3}]
        set ring_left [expr {$x + [lindex $ring 0]}]
    }
    set y $row_y
    place $name $x $y
    set ring_bottom [expr {$y + [lindex $ring 1]}]
    set xg [expr {$ring_left - 5.5}]
    set xs [expr {$ring_left - 4.3}]
    set xd [expr {$ring_left - 3.1}]
    set xb [expr {$ring_left - 1.9}]

    # gate bar over the contact heads
    set gy1 [expr {$y + [lindex $gates 1] - 0.03}]
    set gy2 [expr {$y + [lindex $gates 3] + 0.03}]
    rect m1 $xg $gy1 [expr {$x + [lindex $gates 2] + 0.03}] $gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    via1 $xg $gy
    via2 $xg $gy
    riser $xg $gy $gate

    # strips down past the ring, sources to the upper bar, drains to the lower
    set pitch [expr {$nf > 0 ? ([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $nf : 0}]
    set ystrip [expr {$y + [lindex $contacts 1]}]
    set ys [expr {$ring_bottom - 0.8}]
    set yd [expr {$ring_bottom - 1.8}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$x + [lindex $contacts 0] + 0.085 + $strip * $pitch}]
        if {$strip % 2 == 0} {
            vwire m1 $sx $ys $ystrip 0.23
            strip_via $sx $ys
        } else {
            vwire m1 $sx $yd $ystrip 0.23
            strip_via $sx $yd
        }
    }
    set xlast [expr {$x + [lindex $contacts 2]}]
    hwire m2 $ys $xs $xlast 0.4
    via2 $xs $ys
    riser $xs $ys $source
    hwire m2 $yd $xd $xlast 0.4
    via2 $xd $yd
    riser $xd $yd $drain

    # body tap low on the left side of the ring
    set tx [expr {$ring_left + 0.085}]
    set ty [expr {$ring_bottom + 0.3}]
    mcon $tx $ty
    hwire m1 $ty $xb $tx 0.29
    via1 $xb $ty
    via2 $xb $ty
    riser $xb $ty $body

    set cursor [expr {$x + [lindex $ring 2] + 1.0}]
}

# amplifier resistor, a serpentine of nx legs when long, pads wired from the left
proc amp_resistor {name l nx top bottom} {
    global cursor row_y
    device $name sky130_fd_pr__res_high_po_1p41 [list l $l nx $nx snake [expr {$nx > 1}] guard 0]
    set pads [cell_bbox $name xpolycontact]
    set x [expr {$cursor + 5.0 - [lindex $pads 0]}]
    while {![clear_of_rising [list [expr {$x + [lindex $pads 0] - 2.5}] [expr {$x + [lindex $pads 0] - 3.7}]]]} {
        set x [expr {$x + 0.3}]
    }
    set y $row_y
    place $name $x $y

    # the serpentine comes without end metal, so its heads get it here
    if {$nx > 1} {
        set ex1 [expr {$x + [lindex $pads 0] + 0.705}]
        set ex2 [expr {$x + [lindex $pads 2] - 0.705}]
        set ey1 [expr {$y + [lindex $pads 1] + 1.08}]
        set ey2 [expr {$y + [lindex $pads 3] - 1.08}]
        if {$nx % 2 == 0} {set ex2 $ex1}
        foreach {ex ey} [list $ex1 $ey1 $ex2 $ey2] {
            rect m1   [expr {$ex - 0.655}] [expr {$ey - 1.055}] [expr {$ex + 0.655}] [expr {$ey + 1.055}]
            rect mcon [expr {$ex - 0.625}] [expr {$ey - 0.99}]  [expr {$ex + 0.625}] [expr {$ey + 0.99}]
        }
    }
    set left  [expr {$x + [lindex $pads 0]}]
    set right [expr {$x + [lindex $pads 2]}]
    set ytop    [expr {$y + [lindex $pads 3] - 0.5}]
    set ybottom [expr {$y + [lindex $pads 1] + 0.5}]
    if {$nx % 2 == 1} {set xtop [expr {$right - 0.5}]} else {set xtop [expr {$left + 0.5}]}
    set xr [expr {$left - 2.5}]
    hwire m1 $ytop $xr $xtop 0.6
    via1 $xr $ytop
    via2 $xr $ytop
    riser $xr $ytop $top
    set xr [expr {$left - 3.7}]
    hwire m1 $ybottom $xr [expr {$left + 0.5}] 0.6
    via1 $xr $ybottom
    via2 $xr $ybottom
    riser $xr $ybottom $bottom
    set cursor [expr {$right + 1.0}]
}

# NMOS row: the mirror and cascode halves in A B B A order between dummies
set row_y  $nmos_y
set cursor [expr {$amp_x0 + 4.0}]
fet amp_m10  sky130_fd_pr__nfet_01v8_lvt 2   4    1  vbc  vbc degb vss
fet amp_mi1  sky130_fd_pr__nfet_01v8     0.5 0.15 1  pdb  pd  vss  vss
fet amp_mp2  sky130_fd_pr__nfet_01v8     2   0.15 1  d2   pd  vss  vss
fet amp_mp3  sky130_fd_pr__nfet_01v8     2   0.15 1  d1   pd  vss  vss
fet amp_mp4  sky130_fd_pr__nfet_01v8     1   0.15 1  vbc  pd  vss  vss
fet amp_me1  sky130_fd_pr__nfet_01v8     0.5 0.15 1  enb  amp_enable vss vss
fet amp_mgn  sky130_fd_pr__nfet_01v8     0.5 8    1  g7   amp_enable ibias vss
fet amp_dn1  sky130_fd_pr__nfet_01v8_lvt 40  1    2  vss  vss vss  vss
fet amp_m3c1 sky130_fd_pr__nfet_01v8_lvt 160 1    8  d1   vbc s3   vss
fet amp_m4c1 sky130_fd_pr__nfet_01v8_lvt 160 1    8  d2   vbc s4   vss
fet amp_m4c2 sky130_fd_pr__nfet_01v8_lvt 160 1    8  d2   vbc s4   vss
fet amp_m3c2 sky130_fd_pr__nfet_01v8_lvt 160 1    8  d1   vbc s3   vss
fet amp_m31  sky130_fd_pr__nfet_01v8_lvt 320 2    16 s3   d1  deg3 vss
fet amp_m41  sky130_fd_pr__nfet_01v8_lvt 320 2    16 s4   d1  deg4 vss
fet amp_m42  sky130_fd_pr__nfet_01v8_lvt 320 2    16 s4   d1  deg4 vss
fet amp_m32  sky130_fd_pr__nfet_01v8_lvt 320 2    16 s3   d1  deg3 vss
fet amp_dn2  sky130_fd_pr__nfet_01v8_lvt 40  2    2  vss  vss vss  vss
fet amp_m6   sky130_fd_pr__nfet_01v8_lvt 960 1    48 outf d2  vss  vss

# compensation capacitors above the PMOS row, plates brought down beside the units
set cc_w 24.0
device amp_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_w ccov $mim_cover]
set cc_hw [expr {$cc_w / 2.0}]
set cc_y  [expr {$pmos_y + 35.0}]
set cc_x  [expr {$amp_x0 + 16.0}]
set cc_dx [expr {$cc_w + 3.06}]
set cc_offsets [list -0.73 [expr {$cc_hw + 0.67}]]
while 1 {
    set positions {}
    for {set unit 0} {$unit < 3} {incr unit} {
        foreach offset $cc_offsets {lappend positions [expr {$cc_x + $unit * $cc_dx + $offset}]}
    }
    if {[clear_of_rising $positions]} break
    set cc_x [expr {$cc_x + 0.3}]
}
for {set unit 0} {$unit < 3} {incr unit} {
    set cx [expr {$cc_x + $unit * $cc_dx}]
    place amp_cc $cx $cc_y
    set ylow [expr {$cc_y - $cc_hw - 2.5}]
    foreach {offset width net} [list -0.73 0.52 cz [expr {$cc_hw + 0.67}] 0.48 outf] {
        vwire m4 [expr {$cx + $offset}] $ylow $cc_y $width
        via3 [expr {$cx + $offset}] $ylow
        riser [expr {$cx + $offset}] $ylow $net
        lappend rising [expr {$cx + $offset}]
    }
}

# PMOS row: the input pair in A B B A order between dummies
set row_y  $pmos_y
set cursor [expr {$amp_x0 + 4.0}]
fet amp_m9   sky130_fd_pr__pfet_01v8     40  1    4  ibias ibias vdd  vdd
fet amp_m8   sky130_fd_pr__pfet_01v8     10  1    1  vbc   ibias vdd  vdd
fet amp_mi2  sky130_fd_pr__pfet_01v8     1   0.15 1  pdb   pd    vdd  vdd
fet amp_mp1  sky130_fd_pr__pfet_01v8     2   0.15 1  ibias pdb   vdd  vdd
fet amp_me2  sky130_fd_pr__pfet_01v8     1   0.15 1  enb   amp_enable vdd vdd
fet amp_mgp  sky130_fd_pr__pfet_01v8     0.5 8    1  g7    enb   ibias vdd
fet amp_mgu  sky130_fd_pr__pfet_01v8     1   0.15 1  g7    amp_enable vdd vdd
fet amp_m5   sky130_fd_pr__pfet_01v8     240 1    24 tail  ibias vdd  vdd
fet amp_dp1  sky130_fd_pr__pfet_01v8_lvt 40  3    2  vdd   vdd   vdd  vdd
fet amp_m11  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d1    inn   tail vdd
fet amp_m21  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d2    inp   tail vdd
fet amp_m22  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d2    inp   tail vdd
fet amp_m12  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d1    inn   tail vdd
fet amp_dp2  sky130_fd_pr__pfet_01v8_lvt 40  3    2  vdd   vdd   vdd  vdd
fet amp_m7a  sky130_fd_pr__pfet_01v8     20  1    2  outf  ibias vdd  vdd
fet amp_m7   sky130_fd_pr__pfet_01v8     840 1    84 outf  g7    vdd  vdd
amp_resistor amp_rz  20    1 d2   cz
amp_resistor amp_rs3 11    1 deg3 vss
amp_resistor amp_rs4 11    1 deg4 vss
amp_resistor amp_rsb 43.55 3 degb vss

# amplifier inputs to the resistor lines, vss down to its line
set x_inp 491.0
set x_inn 494.0
hwire m2 $y_n3 $x_inp $rx(5) 1.0
via2 $x_inp $y_n3
riser $x_inp $y_n3 inp
via2 $x_inn $y_fb
riser $x_inn $y_fb inn
hwire m2 $y_fb $x_inn $x_fb 1.0
via2 [expr {$amp_x0 + 1.0}] $y_vss
riser [expr {$amp_x0 + 1.0}] $y_vss vss

# each track spans only its risers
foreach net $amp_nets {
    set xs [lsort -real $span($net)]
    hwire m4 $track($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.6
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
load filter_core -silent
label_port n1   m4 $channel_n1  [expr {$y_n1 + 5.0}]
label_port outs m4 $channel_out [expr {$y_outs + 5.0}]
label_port vss  m4 $vss_x       [expr {$ybottom + 5.0}]
foreach net {outf ibias pd amp_enable vdd} {
    label_port $net m4 [expr {$amp_x0 + 0.5}] $track($net)
}
for {set bit 0} {$bit < 5} {incr bit} {
    label_port trim$bit m4 [expr {$trim_x0 + $bit * $trim_pitch}] [expr {$ybottom + 5.0}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load filter_core
select top cell
save filter_core
gds write filter_core.gds
lef write filter_core.lef
quit -noprompt
