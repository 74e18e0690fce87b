# ==============================================================================
# filter_core.tcl  Placement and wiring of the filter core
# ==============================================================================
# Run from build/layout with the kit's magicrc. Every device comes from the
# kit's generators, one cell per size, and is placed and wired below.

snap internal
set grid 200

# ------------------------------------------------------------------------------
# Capacitor sizes
# ------------------------------------------------------------------------------
# One line a capacitor, as in the schematic: MIM unit, units and trim unit
# of the fixed quarter and three-quarter sections, and the array's columns.
# Bank bit k adds 2^k units to the quarter section and 3 x 2^k to the other.
# The rows follow from the counts, so a re-size is an edit of this table.
#              unit   quarter  trim   three-quarter  trim   columns
set capacitors {
    c1        24.48   29       16.19  91             2.0    16
    c2        12.46   27       10.39  87             12.3   26
    c3        10.16   24       9.93   86             8.93   21
}

# switch widths by bit, node-side ones as width/fingers
#              quarter bank         three-quarter bank, node side        fixed
set switch_sizes {
    c1        {0.5 0.5 1 2 4}      {5/1 10/2 20/4 40/8 80/16}           140/28
    c2        {1 1 2 4 8}          {1.25/1 2.5/1 5/1 10/2 20/4}         40/8
    c3        {0.5 0.5 0.5 1 2}    {1/1 2/1 4/1 8/2 16/4}               24/6
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc place {cell x y {orientation ""}} {
    load filter_core -silent
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [internal $x] [internal $y]
    } else {
        getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    }
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# global lines up the left edge on metal4
set vss_x         2.5
set trim_x0       7.0
set trimn_x0      22.0
set narrow_x      37.0
set global_pitch  3.0
set global_right  38.0

# arrays end on the right at the channel, C3 lowest
set array_right   624.0
set array_base    200.0
set array_space   6.0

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

# tracks between the rows, the gap of a node's bus, and the other row gaps
set track_pitch   1.0
set track_margin  1.5
set bus_gap       3.0
set row_gap       1.2
set bus_width     0.6

# switch lines and the lines up the array's left edge
set line_pitch    0.8
set riser_pitch   1.0

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------
# each group spread evenly along one sequence, ties to the group listed first
proc spread {groups} {
    set items {}
    set order 0
    foreach {kind count} $groups {
        for {set index 0} {$index < $count} {incr index} {
            lappend items [list [expr {($index + 0.5) / $count}] $order $kind]
        }
        incr order
    }
    set sequence {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $items]] {
        lappend sequence [lindex $item 2]
    }
    return $sequence
}

# Rows come in pairs, and only the pairs with the node's bus in their gap
# hold units on the node. They sit in the middle, so that the quarter and
# three-quarter sections share a centroid. The other groups and the spare
# places are shared in proportion between the bus pairs and the rest, each
# set filled along a serpentine. Returns the pairs, the bus pairs and the
# kinds of each row, bottom row first.
proc arrange {groups on_bus columns} {
    set total 0
    set node 0
    foreach {kind count} $groups {
        incr total $count
        if {$kind in $on_bus} {incr node $count}
    }
    set per_pair [expr {2 * $columns}]
    set pairs [expr {($total + $per_pair - 1) / $per_pair}]
    while 1 {
        set buses [expr {max(1, ($node + $per_pair - 1) / $per_pair)}]
        if {($pairs - $buses) % 2} {incr buses}
        if {$buses <= $pairs} break
        incr pairs
    }
    set first [expr {($pairs - $buses) / 2}]
    set bus_pairs {}
    for {set pair $first} {$pair < $first + $buses} {incr pair} {lappend bus_pairs $pair}

    # share of each other group, and of the spares, that the bus pairs take
    set inner [expr {$buses * $per_pair}]
    set outer [expr {($pairs - $buses) * $per_pair}]
    set others [list dummy [expr {$inner + $outer - $total}]]
    foreach {kind count} $groups {
        if {$kind ni $on_bus} {lappend others $kind $count}
    }
    set free [expr {$inner - $node}]
    set rest [expr {$inner + $outer - $node}]
    set taken 0
    set remainders {}
    foreach {kind count} $others {
        set exact [expr {$rest > 0 ? double($count) * $free / $rest : 0.0}]
        set share($kind) [expr {int(floor($exact))}]
        incr taken $share($kind)
        lappend remainders [list $kind [expr {$exact - $share($kind)}]]
    }
    foreach entry [lsort -real -decreasing -index 1 $remainders] {
        if {$taken >= $free} break
        incr share([lindex $entry 0])
        incr taken
    }
    set inner_groups {}
    set outer_groups {}
    foreach {kind count} $groups {
        if {$kind in $on_bus} {lappend inner_groups $kind $count}
    }
    foreach {kind count} $others {
        lappend inner_groups $kind $share($kind)
        lappend outer_groups $kind [expr {$count - $share($kind)}]
    }

    # serpentine through each set of rows, bottom row first
    set inner_rows {}
    set outer_rows {}
    for {set row 0} {$row < 2 * $pairs} {incr row} {
        if {[expr {$row / 2}] in $bus_pairs} {lappend inner_rows $row} else {lappend outer_rows $row}
    }
    foreach rows [list $inner_rows $outer_rows] groups [list $inner_groups $outer_groups] {
        set sequence [spread $groups]
        set index 0
        foreach row $rows {
            set places {}
            for {set column 0} {$column < $columns} {incr column} {
                lappend places [lindex $sequence $index]
                incr index
            }
            if {$index / $columns % 2 == 0} {set places [lreverse $places]}
            set kinds($row) $places
        }
    }
    set result {}
    for {set row 0} {$row < 2 * $pairs} {incr row} {lappend result $kinds($row)}
    return [list $pairs $bus_pairs $result]
}

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------
# A generated NMOS with its ring, placed from xleft with the ring's top at
# ytop. Odd strips, the inner ones of paired fingers, go to the upper bar
# and even strips to the lower. Fingers of 1.6 um or more carry both bars
# over the channel, narrower ones run their strips down past the ring.
# At l = 0.15 the kit alternates the gate contacts of paired fingers between
# top and bottom, so each row of contacts gets a metal1 bar, and a metal2
# riser on the left joins them.
proc draw_switch {cell fingers xleft ytop} {
    set contacts [cell_bbox $cell ndiffc]
    set gates    [cell_bbox $cell polycont]
    set ring     [cell_bbox $cell psubdiffcont]

    set x0 [expr {$xleft + 1.0}]
    set ox [expr {$x0 - [lindex $contacts 0] - 0.085}]
    set oy [expr {$ytop - [lindex $ring 3]}]
    place $cell $ox $oy
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $fingers}]
    set xlast [expr {$x0 + $fingers * $pitch}]
    set xgate [expr {$x0 - 0.8}]
    set xupper [expr {$xlast + 0.7}]
    set xlower [expr {$xupper + 0.8}]
    set ring_bottom [expr {$oy + [lindex $ring 1]}]
    set strip_bottom [expr {$oy + [lindex $contacts 1]}]
    set strip_top    [expr {$oy + [lindex $contacts 3]}]

    # bars
    if {$strip_top - $strip_bottom >= 1.6} {
        set yupper [expr {$strip_top - 0.4}]
        set ylower [expr {$strip_bottom + 0.4}]
        set lowest $ring_bottom
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$x0 + $strip * $pitch}]
            strip_via $sx [expr {$strip % 2 ? $yupper : $ylower}]
        }
    } else {
        set yupper [expr {$ring_bottom - 0.8}]
        set ylower [expr {$ring_bottom - 1.8}]
        set lowest [expr {$ylower - 0.2}]
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$x0 + $strip * $pitch}]
            strip_to $sx $strip_bottom [expr {$strip % 2 ? $yupper : $ylower}]
        }
    }
    hwire m2 $yupper [expr {$x0 + $pitch - 0.2}] [expr {$xupper + 0.2}] 0.4
    hwire m2 $ylower [expr {$x0 - 0.2}] [expr {$xlower + 0.2}] 0.4

    # gate bars, joined on the left
    set xend [expr {$ox + [lindex $gates 2] + 0.06}]
    set ytop_gate [expr {$oy + [lindex $gates 3] - 0.085}]
    set rows [list $ytop_gate]
    if {$fingers > 1} {lappend rows [expr {$oy + [lindex $gates 1] + 0.085}]}
    foreach y $rows {
        rect m1 [expr {$xgate - 0.19}] [expr {$y - 0.115}] $xend [expr {$y + 0.115}]
        via1 $xgate $y
    }
    return [list $xgate [expr {min($lowest, [lindex $rows end] - 0.2)}] $ytop_gate \
        $yupper $xupper $ylower $xlower [expr {$xlower + 0.2}]]
}

# ------------------------------------------------------------------------------
# Capacitor array with its switches
# ------------------------------------------------------------------------------
# Each row lies between a track region and a row gap. A top plate on the
# node runs inward on metal4 to the bus in the gap, every other plate outward
# to its net's metal3 track. Rows alternate in orientation, so the strips
# from both sides of a region never share an x. Tracks end on the left at
# metal2 risers, one a net, and the switches sit left of them at the lowest
# bus. A dummy row and column on each side close the array.
proc capacitor_array {name ybase} {
    global capacitors switch_sizes mim_cover array_right global_right
    global track_pitch track_margin bus_gap row_gap bus_width line_pitch riser_pitch
    global vss_x trim_x0 trimn_x0 narrow_x global_pitch
    global channel_n1 channel_n2 channel_n3 channel_out

    foreach {cap unit quarter quarter_trim three three_trim columns} $capacitors {
        if {$cap eq $name} break
    }
    set hw [expr {$unit / 2.0}]
    set hp [expr {$hw + 0.2}]
    set dx [expr {$unit + 3.06}]
    set channel [dict get [list c1 $channel_n1 c2 $channel_n2 c3 $channel_n3] $name]
    set common [expr {$name eq "c2" ? "outs" : "vss"}]

    # unit cells, and each kind's cell, top plate and bottom plate
    device ${name}_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit ccov $mim_cover]
    foreach {kind side} [list quarter_trim $quarter_trim three_trim $three_trim] {
        set size($kind) $side
        if {$side >= $unit} {error "trim unit of $name is not smaller than its unit"}
        if {$side > 0} {
            device ${name}_$kind sky130_fd_pr__cap_mim_m3_1 [list w $side l $side ccov $mim_cover]
        }
    }
    set plates [dict create \
        qf    [list unit node $common] \
        qt    [list quarter_trim node $common] \
        tf    [list unit s $common] \
        tt    [list three_trim s $common] \
        dummy [list unit $common $common]]
    set groups [list qf $quarter qt [expr {$quarter_trim > 0}] tf $three tt [expr {$three_trim > 0}]]
    set on_bus {qf qt}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$name eq "c2"} {
            dict set plates q$bit [list unit t$bit outs]
        } else {
            dict set plates q$bit [list unit node b$bit]
            lappend on_bus q$bit
        }
        dict set plates t$bit [list unit s$bit $common]
        lappend groups q$bit [expr {1 << $bit}] t$bit [expr {3 << $bit}]
    }
    lassign [arrange $groups $on_bus $columns] pairs bus_pairs inner
    set rows [list [lrepeat $columns dummy]]
    foreach row $inner {lappend rows $row}
    lappend rows [lrepeat $columns dummy]
    set rows [lmap row $rows {concat dummy $row dummy}]
    set count [llength $rows]

    # orientation and region of each row, dummy rows included
    for {set row 0} {$row < $count} {incr row} {
        set mirror($row) [expr {$row % 2 == 0}]
        set region_of($row) [expr {$row / 2}]
        set facing($row) [expr {$row % 2 ? -1 : 1}]
    }

    # nets of each region's tracks
    set order [list $common b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 s s0 s1 s2 s3 s4]
    for {set region 0} {$region <= $pairs} {incr region} {set nets($region) {}}
    for {set row 0} {$row < $count} {incr row} {
        foreach kind [lindex $rows $row] {
            lassign [dict get $plates $kind] cell top bottom
            set outward [list $bottom]
            if {$kind ni $on_bus} {lappend outward $top}
            foreach net $outward {
                if {$net ni $nets($region_of($row))} {lappend nets($region_of($row)) $net}
            }
        }
    }

    # heights: dummy row, then each region followed by a pair
    set y [expr {$ybase + $hp}]
    set row_y(0) $y
    set y [expr {$y + $hp}]
    for {set region 0} {$region <= $pairs} {incr region} {
        set present {}
        foreach net $order {if {$net in $nets($region)} {lappend present $net}}
        set nets($region) $present
        set index 0
        foreach net $present {
            set track($region,$net) [expr {$y + $track_margin + $index * $track_pitch}]
            incr index
        }
        set y [expr {$y + 2.0 * $track_margin + ($index - 1) * $track_pitch}]
        set lower [expr {2 * $region + 1}]
        set gap [expr {$region in $bus_pairs ? $bus_gap : $row_gap}]
        if {$region == $pairs} {set gap 0.0}
        set row_y($lower) [expr {$y + $hp}]
        if {$region < $pairs} {
            set row_y([expr {$lower + 1}]) [expr {$y + 3.0 * $hp + $gap}]
            if {$region in $bus_pairs} {set bus_y($region) [expr {$y + 2.0 * $hp + $gap / 2.0}]}
        }
        set y [expr {$y + 4.0 * $hp + $gap}]
    }
    set ytop [expr {$row_y([expr {$count - 1}]) + $hp}]

    # columns from the right-hand edge
    set xlast [expr {$array_right - $hw - 0.93}]
    set ncol [expr {$columns + 2}]
    for {set column 0} {$column < $ncol} {incr column} {
        set cx($column) [expr {$xlast - ($ncol - 1 - $column) * $dx}]
    }
    set array_left [expr {$cx(0) - $hw - 0.93}]

    # units and their plate strips
    foreach pair $bus_pairs {set node_left($pair) $array_right}
    for {set row 0} {$row < $count} {incr row} {
        set cy $row_y($row)
        set sign [expr {$mirror($row) ? -1 : 1}]
        set side $facing($row)
        set region $region_of($row)
        set inward ""
        foreach pair $bus_pairs {
            if {$row == 2 * $pair + 1 || $row == 2 * $pair + 2} {set inward $pair}
        }
        for {set column 0} {$column < $ncol} {incr column} {
            set kind [lindex [lindex $rows $row] $column]
            lassign [dict get $plates $kind] cell top bottom
            set x $cx($column)
            place ${name}_$cell $x $cy [expr {$mirror($row) ? "h" : ""}]
            set xtop    [expr {$x - $sign * 0.73}]
            set xbottom [expr {$x + $sign * ($hw + 0.67)}]

            # A trim unit's bottom contact sits nearer the centre and is
            # joined to the column's strip by a jog, or where the two would
            # stand closer than the metal4 spacing, by a plate over its length.
            if {$cell ne "unit"} {
                set half [expr {$size($cell) / 2.0}]
                set xcontact [expr {$x + $sign * ($half + 0.67)}]
                if {$hw - $half < 1.0} {
                    rect m4 [expr {$xcontact - $sign * 0.24}] [expr {$cy - $half - 0.14}] \
                        [expr {$xbottom + $sign * 0.24}] [expr {$cy + $half + 0.14}]
                } else {
                    hwire m4 $cy [expr {$xcontact - $sign * 0.24}] [expr {$xbottom + $sign * 0.24}] 0.48
                }
            }
            set ytrack $track($region,$bottom)
            vwire m4 $xbottom $cy [expr {$ytrack + $side * 0.25}] 0.48
            via3 $xbottom $ytrack
            lappend reach($region,$bottom) $xbottom
            if {$kind in $on_bus} {
                vwire m4 $xtop $cy $bus_y($inward) 0.34
                set node_left($inward) [expr {min($node_left($inward), $xtop)}]
            } else {
                set ytrack $track($region,$top)
                vwire m4 $xtop $cy [expr {$ytrack + $side * 0.25}] 0.34
                via3 $xtop $ytrack
                lappend reach($region,$top) $xtop
            }
        }
    }

    # risers up the left edge, one a switched net, vss leftmost
    set risers {}
    foreach net [lrange $order 1 end] {
        for {set region 0} {$region <= $pairs} {incr region} {
            if {$net in $nets($region) && $net ni $risers} {lappend risers $net}
        }
    }
    if {$common eq "vss"} {set risers [concat vss $risers]}
    set zone_left [expr {$array_left - 1.5 - [llength $risers] * $riser_pitch}]
    set index 0
    foreach net $risers {
        set riser_x($net) [expr {$zone_left + ($index + 0.5) * $riser_pitch}]
        set span($net) {}
        incr index
    }

    # tracks
    set top_common 0
    for {set region 0} {$region <= $pairs} {incr region} {
        foreach net $nets($region) {
            set ytrack $track($region,$net)
            set xs [lsort -real $reach($region,$net)]
            set x1 [expr {[lindex $xs 0] - 0.25}]
            set x2 [expr {[lindex $xs end] + 0.25}]
            if {[info exists riser_x($net)]} {
                set x1 [expr {$riser_x($net) - 0.25}]
                via2 $riser_x($net) $ytrack
                lappend span($net) $ytrack
            }
            if {$net eq "outs"} {
                set x2 [expr {$channel_out + 0.5}]
                via3 $channel_out $ytrack
                set top_common [expr {max($top_common, $ytrack)}]
            }
            hwire m3 $ytrack $x1 $x2 0.5
        }
    }

    # vss riser to the global line through both dummy rows
    if {$common eq "vss"} {
        foreach row [list 0 [expr {$count - 1}]] {
            set y $row_y($row)
            hwire m3 $y [expr {$vss_x - 0.25}] [expr {$riser_x(vss) + 0.2}] 0.5
            via3 $vss_x $y
            via2 $riser_x(vss) $y
            lappend span(vss) $y
        }
    }

    # switches: quarter bank, then node side by bit and the fixed section's
    foreach {cap quarter_widths node_sizes fixed_size} $switch_sizes {
        if {$cap eq $name} break
    }
    set switches {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set width [lindex $quarter_widths $bit]
        if {$name eq "c2"} {
            lappend switches [list ${name}_switch$bit $width 1 trim$bit node t$bit]
        } else {
            lappend switches [list ${name}_switch$bit $width 1 trim$bit vss b$bit]
        }
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [split [lindex $node_sizes $bit] /] width fingers
        lappend switches [list ${name}_node_switch$bit $width $fingers trimn$bit node s$bit]
    }
    lassign [split $fixed_size /] width fingers
    lappend switches [list ${name}_fixed_switch $width $fingers narrow node s]

    # cells first, for the width of the switch block: each switch takes its
    # strips and 3.3 um for the gate riser, the two bar risers and a space
    set first [lindex $bus_pairs 0]
    set ybus $bus_y($first)
    set total 0.0
    foreach entry $switches {
        lassign $entry cell width fingers
        set finger [expr {double($width) / $fingers}]
        device $cell sky130_fd_pr__nfet_01v8 [list w $finger l 0.15 nf $fingers guard 1 topc 1 botc 0]
        set contacts [cell_bbox $cell ndiffc]
        set total [expr {$total + [lindex $contacts 2] - [lindex $contacts 0] - 0.17 + 3.3}]
    }
    set xleft [expr {$zone_left - 1.0 - $total}]
    if {$xleft < $global_right + 2.0} {
        error "switches of $name reach x = $xleft, left of the free area"
    }
    set lowest $ybus
    set index 0
    foreach entry $switches {
        lassign $entry cell width fingers gate upper lower
        lassign [draw_switch $cell $fingers $xleft [expr {$ybus - 1.0}]] \
            xgate bottom ygate yupper xupper ylower xlower xright
        set drawn($cell) [list $xgate $ygate]
        set lowest [expr {min($lowest, $bottom)}]

        # upper bar to the bus, or to the vss line beside it
        load filter_core -silent
        vwire m2 $xupper [expr {$yupper - 0.2}] [expr {$ybus + 0.2}] 0.4
        via2 $xupper $ybus
        if {$upper eq "node"} {
            via3 $xupper $ybus
            set node_left($first) [expr {min($node_left($first), $xupper)}]
        } else {
            set vss_right [expr {$xupper + 0.2}]
        }

        # lower bar to a line over the bus, and on to its riser
        set yline [expr {$ybus + 2.0 + $index * $line_pitch}]
        if {$yline + 0.2 > $ybus + $bus_gap / 2.0 + 2.0 * $hp - 0.5} {
            error "switch lines of $name leave the row above the bus"
        }
        vwire m2 $xlower [expr {$ylower - 0.2}] [expr {$yline + 0.2}] 0.4
        via2 $xlower $yline
        hwire m3 $yline [expr {$xlower - 0.2}] [expr {$riser_x($lower) + 0.2}] 0.4
        via2 $riser_x($lower) $yline
        lappend span($lower) $yline
        set xleft [expr {$xright + 0.6}]
        incr index
    }
    if {[info exists vss_right]} {
        hwire m3 $ybus [expr {$vss_x - 0.25}] $vss_right 0.4
        via3 $vss_x $ybus
    }

    # gates down to their lines, and left to the global lines
    set index 0
    foreach entry $switches {
        lassign $entry cell width fingers gate
        lassign $drawn($cell) xgate ygate
        set yline [expr {$lowest - 0.8 - $index * $line_pitch}]
        vwire m2 $xgate [expr {$yline - 0.2}] [expr {$ygate + 0.19}] 0.4
        via2 $xgate $yline
        if {[string match trimn* $gate]} {
            set xglobal [expr {$trimn_x0 + [string index $gate end] * $global_pitch}]
        } elseif {[string match trim* $gate]} {
            set xglobal [expr {$trim_x0 + [string index $gate end] * $global_pitch}]
        } else {
            set xglobal $narrow_x
        }
        hwire m3 $yline [expr {$xglobal - 0.25}] [expr {$xgate + 0.2}] 0.4
        via3 $xglobal $yline
        incr index
    }

    # risers
    foreach net $risers {
        set ys [lsort -real $span($net)]
        vwire m2 $riser_x($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    }

    # buses from the leftmost node strip or switch to the channel
    set buses {}
    foreach pair $bus_pairs {
        hwire m4 $bus_y($pair) [expr {$node_left($pair) - 0.3}] [expr {$channel + 0.5}] $bus_width
        lappend buses $bus_y($pair)
    }
    puts "array $name: $columns x [expr {2 * $pairs}] units, bus pairs $bus_pairs,\
        [format %.1f [expr {$array_right - $array_left}]] x [format %.1f [expr {$ytop - $ybase}]] um"
    return [list $ytop $buses $top_common]
}

# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------
load filter_core -silent
set c3 [capacitor_array c3 $array_base]
set c2 [capacitor_array c2 [expr {[lindex $c3 0] + $array_space}]]
set c1 [capacitor_array c1 [expr {[lindex $c2 0] + $array_space}]]
set ytop [lindex $c1 0]

# ------------------------------------------------------------------------------
# Global lines
# ------------------------------------------------------------------------------
set ybottom 8.0
vwire m4 $vss_x $ybottom $ytop 3.0
for {set bit 0} {$bit < 5} {incr bit} {
    vwire m4 [expr {$trim_x0 + $bit * $global_pitch}] $ybottom $ytop 1.0
    vwire m4 [expr {$trimn_x0 + $bit * $global_pitch}] $ybottom $ytop 1.0
}
vwire m4 $narrow_x $ybottom $ytop 1.0

# channel lines from each node's highest bus down to the resistor rows
set yn3  [lindex [lindex $c3 1] end]
set yn2  [lindex [lindex $c2 1] end]
set yout [lindex $c2 2]
set yn1  [lindex [lindex $c1 1] end]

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

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------
# Devices sit in two rows, NMOS below and PMOS above, with one metal4 track
# a net between the rows. Each device has a strip of risers on metal3 at its
# left for gate, source, drain and body; fingers are joined by a metal1 gate
# bar and by metal2 source and drain bars under the device.
set rising {}
set amp_nets {vdd vss ibias pdb pd vbc degb tail d1 d2 s3 s4 deg3 deg4 outf cza czb ccb inp inn g7 amp_enable enb
    wide_bias wideb gt g7w}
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
foreach net {outf ibias pd amp_enable wide_bias vdd} {lappend span($net) [expr {$amp_x0 + 0.5}]}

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
fet amp_mw1  sky130_fd_pr__nfet_01v8     0.5 0.15 1  wideb wide_bias vss vss
fet amp_mtn  sky130_fd_pr__nfet_01v8     0.5 0.15 1  gt   wide_bias ibias vss

# compensation capacitors above the PMOS row, plates brought down beside the units
set cc_w 29.43
device amp_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_w ccov $mim_cover]
set cc_hw [expr {$cc_w / 2.0}]
set cc_y  [expr {$pmos_y + 35.0}]
set cc_x  [expr {$amp_x0 + 16.0}]
set cc_dx [expr {$cc_w + 3.06}]
set cc_offsets [list -0.73 [expr {$cc_hw + 0.67}]]
while 1 {
    set positions {}
    for {set unit 0} {$unit < 2} {incr unit} {
        foreach offset $cc_offsets {lappend positions [expr {$cc_x + $unit * $cc_dx + $offset}]}
    }
    if {[clear_of_rising $positions]} break
    set cc_x [expr {$cc_x + 0.3}]
}
foreach unit {0 1} top {cza ccb} {
    set cx [expr {$cc_x + $unit * $cc_dx}]
    place amp_cc $cx $cc_y
    set ylow [expr {$cc_y - $cc_hw - 2.5}]
    foreach {offset width net} [list -0.73 0.6 $top [expr {$cc_hw + 0.67}] 0.48 outf] {
        vwire m4 [expr {$cx + $offset}] $ylow $cc_y $width
        via3 [expr {$cx + $offset}] $ylow
        riser [expr {$cx + $offset}] $ylow $net
        lappend rising [expr {$cx + $offset}]
    }
}

# PMOS row: the input pair in A B B A order between dummies. It runs on over
# the resistor row, so the input risers there are kept clear.
set x_inp 491.0
set x_inn 494.0
lappend rising $x_inp $x_inn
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
fet amp_m5w  sky130_fd_pr__pfet_01v8     80  1    4  tail  gt    vdd  vdd
fet amp_dp1  sky130_fd_pr__pfet_01v8_lvt 40  3    2  vdd   vdd   vdd  vdd
fet amp_m11  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d1    inn   tail vdd
fet amp_m21  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d2    inp   tail vdd
fet amp_m22  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d2    inp   tail vdd
fet amp_m12  sky130_fd_pr__pfet_01v8_lvt 40  3    2  d1    inn   tail vdd
fet amp_dp2  sky130_fd_pr__pfet_01v8_lvt 40  3    2  vdd   vdd   vdd  vdd
fet amp_m7a  sky130_fd_pr__pfet_01v8     20  1    2  outf  ibias vdd  vdd
fet amp_m7   sky130_fd_pr__pfet_01v8     840 1    84 outf  g7    vdd  vdd
# fingers of 40 um, as the row has no width left, raised 2 um so that the
# bars clear the feedback line below
set row_y  [expr {$pmos_y + 2.0}]
fet amp_m7w  sky130_fd_pr__pfet_01v8     640 1    16 outf  g7w   vdd  vdd
set row_y  $pmos_y
amp_resistor amp_rza 41    1 d2   cza
amp_resistor amp_rzb 41    1 d2   czb
amp_resistor amp_rs3 11    1 deg3 vss
amp_resistor amp_rs4 11    1 deg4 vss
amp_resistor amp_rsb 43.55 3 degb vss

# wide-mode switches, the NMOS ones here too because the NMOS row is full
fet amp_mcs  sky130_fd_pr__nfet_01v8     10  0.15 1  czb   wideb ccb  vss
fet amp_mcp  sky130_fd_pr__nfet_01v8     0.5 0.15 1  ccb   wide_bias outf vss
fet amp_mw2  sky130_fd_pr__pfet_01v8     1   0.15 1  wideb wide_bias vdd vdd
fet amp_mtp  sky130_fd_pr__pfet_01v8     0.5 0.15 1  gt    wideb ibias vdd
fet amp_mtu  sky130_fd_pr__pfet_01v8     1   0.15 1  gt    wide_bias vdd vdd
fet amp_mon  sky130_fd_pr__nfet_01v8     0.5 1    1  g7w   wide_bias g7 vss
fet amp_mop  sky130_fd_pr__pfet_01v8     0.5 1    1  g7w   wideb g7   vdd
fet amp_mou  sky130_fd_pr__pfet_01v8     1   0.15 1  g7w   wide_bias vdd vdd

# amplifier inputs to the resistor lines, vss down to its line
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
foreach net {outf ibias pd amp_enable wide_bias vdd} {
    label_port $net m4 [expr {$amp_x0 + 0.5}] $track($net)
}
for {set bit 0} {$bit < 5} {incr bit} {
    label_port trim$bit  m4 [expr {$trim_x0 + $bit * $global_pitch}]  [expr {$ybottom + 5.0}]
    label_port trimn$bit m4 [expr {$trimn_x0 + $bit * $global_pitch}] [expr {$ybottom + 5.0}]
}
label_port narrow m4 $narrow_x [expr {$ybottom + 5.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load filter_core
select top cell
save filter_core
gds write filter_core.gds
lef write filter_core.lef
quit -noprompt
