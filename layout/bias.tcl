# ==============================================================================
# bias.tcl  Placement and wiring of the bias mirrors
# ==============================================================================
# Run with the kit's magicrc.

snap internal
set grid 200
set top  bias

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# The upper devices (64/4) are four fingers of 16/4 and the lower devices
# (32/16) two fingers of 16/16; the gate contacts of both rows face the gap
# between them.
device bias_upper      sky130_fd_pr__nfet_01v8 {w 16   l 4    nf 1 guard 0 topc 0 botc 1}
device bias_lower      sky130_fd_pr__nfet_01v8 {w 16   l 16   nf 1 guard 0 topc 1 botc 0}
device bias_switch     sky130_fd_pr__nfet_01v8 {w 4    l 0.15 nf 1 guard 0 topc 1 botc 0}
device bias_inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 1    nf 1 guard 0 topc 1 botc 0}
device bias_inverter_p sky130_fd_pr__pfet_01v8 {w 0.42 l 1    nf 1 guard 0 topc 1 botc 0}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
set y_lower     0.0
set y_upper     18.24
set upper_pitch 5.2
set lower_pitch 17.2
set x_switch    42.0
set x_inverter  52.0
set x_pmos      74.0
set x_edge      78.0
set ring_x      70.0
set y_inverter  [expr {$y_upper - 5.0}]

# metal2 lines over each row, one a net
set lower_lines [dict create vss -3.0 xref -1.0 xdac 1.0 xamp 3.0]
set upper_lines [dict create iref -2.5 sink_dac -1.5 sink_amp -0.5 xref 0.5 xdac 1.5 xamp 2.5]

# metal3 columns that join the rows at the axis
set columns [dict create xamp -1.5 xref -0.5 xdac 0.5 iref 1.5]

# ------------------------------------------------------------------------------
# Interdigitated rows
# ------------------------------------------------------------------------------
# The reference stack (ref) takes the middle of both rows, and each row is
# symmetric about x = 0 with every device's centroid there:
#     X D A R A D R R D A R A D X   upper, 16/4 fingers
#     X D A R R A D X               lower, 16/16 fingers
# D is the DAC sink, A the amplifier sink, R the reference diode and X a
# dummy tied to vss.
set upper_roles {dummy dac amp ref amp dac ref ref dac amp ref amp dac dummy}
set lower_roles {dummy dac amp ref ref amp dac dummy}
set drain_of(upper,ref) iref
set drain_of(upper,dac) sink_dac
set drain_of(upper,amp) sink_amp
set source_of(upper,ref) xref
set source_of(upper,dac) xdac
set source_of(upper,amp) xamp
set drain_of(lower,ref) xref
set drain_of(lower,dac) xdac
set drain_of(lower,amp) xamp
set source_of(lower,ref) vss
set source_of(lower,dac) vss
set source_of(lower,amp) vss

foreach row {upper lower} {
    set roles [set ${row}_roles]
    set pitch [set ${row}_pitch]
    set y     [set y_$row]
    set lines [set ${row}_lines]
    set count [llength $roles]
    foreach net [dict keys $lines] {set span($row,$net) {}}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        set name $row$index
        fet $name bias_$row $x $y [expr {$x > 0 ? "h" : ""}]
        set role [lindex $roles $index]
        set role_of($name) $role
        if {$role eq "dummy"} continue
        foreach {terminal net} [list drain $drain_of($row,$role) source $source_of($row,$role)] {
            set strip $fet($name,$terminal)
            strip_via $strip [expr {$y + [dict get $lines $net]}]
            lappend span($row,$net) $strip
        }
    }
}

# lines from end to end of their vias, and to their column at the axis
foreach row {upper lower} {
    set lines [set ${row}_lines]
    foreach net [dict keys $lines] {
        set xs $span($row,$net)
        if {[dict exists $columns $net]} {lappend xs [dict get $columns $net]}
        set xs [lsort -real $xs]
        set y [expr {[set y_$row] + [dict get $lines $net]}]
        set line_left($row,$net)  [expr {[lindex $xs 0] - 0.2}]
        set line_right($row,$net) [expr {[lindex $xs end] + 0.2}]
        if {$net ni {vss sink_dac sink_amp}} {
            hwire m2 $y $line_left($row,$net) $line_right($row,$net) 0.4
        }
    }
}

# gate bars across the gap, joined at the middle fingers and the ends
set y_upper_gate $fet(upper1,gate_low)
set y_lower_gate $fet(lower1,gate_high)
set upper_end [expr {$fet(upper12,x) + 1.9}]
set lower_end [expr {$fet(lower6,x) + 7.9}]
hwire m1 $y_upper_gate -$upper_end $upper_end 0.17
hwire m1 $y_lower_gate -$lower_end $lower_end 0.17
foreach x [list -$upper_end -2.6 2.6 $upper_end] {
    set x [expr {$x < 0 ? $x + 0.2 : $x - 0.2}]
    vwire m1 $x $y_lower_gate $y_upper_gate 0.23
}

# axis columns between the rows, and the diode's drain down to the gates
foreach net {xamp xref xdac} {
    set x [dict get $columns $net]
    set y_low  [expr {$y_lower + [dict get $lower_lines $net]}]
    set y_high [expr {$y_upper + [dict get $upper_lines $net]}]
    via2 $x $y_low
    via2 $x $y_high
    vwire m3 $x $y_low $y_high 0.3
}
set x [dict get $columns iref]
set y_iref [expr {$y_upper + [dict get $upper_lines iref]}]
via2 $x $y_iref
via2 $x $y_upper_gate
via1 $x $y_upper_gate
vwire m3 $x $y_upper_gate $y_iref 0.3

# dummies: strips and gate joined at the gap and tied to the ring
foreach name {upper0 upper13 lower0 lower7} {
    set side [expr {$fet($name,x) < 0 ? -1 : 1}]
    set xl [expr {min($fet($name,drain), $fet($name,source)) - 0.115}]
    set xr [expr {max($fet($name,drain), $fet($name,source)) + 0.115}]
    if {[string match upper* $name]} {
        set y1 [expr {$fet($name,gate_low) - 0.1}]
        set y2 [expr {$fet($name,bottom) + 0.1}]
    } else {
        set y1 [expr {$fet($name,gate_high) + 0.1}]
        set y2 [expr {$fet($name,top) - 0.1}]
    }
    rect m1 $xl $y1 $xr $y2
    set y_tie [expr {($y1 + $y2) / 2.0}]
    hwire m1 $y_tie [expr {$side * $ring_x}] [expr {$side < 0 ? $xl : $xr}] 0.3
    mcon [expr {$side * $ring_x}] $y_tie
}

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------
# xmsd and xmsa beside the upper row, sources on the sink lines, drains out
# to the right on their own lines
fet xmsd bias_switch $x_switch $y_upper
fet xmsa bias_switch [expr {$x_switch + 4.0}] $y_upper
set y_sink_dac [expr {$y_upper + [dict get $upper_lines sink_dac]}]
set y_sink_amp [expr {$y_upper + [dict get $upper_lines sink_amp]}]
set y_out_dac  [expr {$y_upper + 0.5}]
set y_out_amp  [expr {$y_upper + 1.5}]
strip_via $fet(xmsd,source) $y_sink_dac
strip_via $fet(xmsa,source) $y_sink_amp
strip_via $fet(xmsd,drain)  $y_out_dac
strip_via $fet(xmsa,drain)  $y_out_amp
hwire m2 $y_sink_dac $line_left(upper,sink_dac) [expr {$fet(xmsd,source) + 0.2}] 0.4
hwire m2 $y_sink_amp $line_left(upper,sink_amp) [expr {$fet(xmsa,source) + 0.2}] 0.4
hwire m2 $y_out_dac [expr {$fet(xmsd,drain) - 0.2}] $x_edge 0.4
hwire m2 $y_out_amp [expr {$fet(xmsa,drain) - 0.2}] $x_edge 0.4

set y_switch_gate $fet(xmsd,gate_high)
set x_pdb [expr {$x_switch + 2.0}]
hwire m1 $y_switch_gate $fet(xmsd,x) $fet(xmsa,x) 0.23
via1 $x_pdb $y_switch_gate
via2 $x_pdb $y_switch_gate

# ------------------------------------------------------------------------------
# Power-down inverter
# ------------------------------------------------------------------------------
# Strips reach down to their lines: the drains to pdb, the sources further
# to vdd or, for the NMOS, to the ring.
fet xmpn bias_inverter_n $x_inverter $y_inverter
fet xmpp bias_inverter_p $x_pmos     $y_inverter
set y_pdb    [expr {$y_inverter - 0.6}]
set y_supply [expr {$y_inverter - 1.2}]
set y_pd     $fet(xmpn,gate_high)
foreach device {xmpn xmpp} {
    strip_to $fet($device,drain) $fet($device,bottom) $y_pdb
    vwire m1 $fet($device,source) $y_supply $fet($device,bottom) 0.23
    gate_via $fet($device,x) $y_pd
}
hwire m2 $y_pdb $x_pdb [expr {$fet(xmpp,drain) + 0.2}] 0.3
via2 $x_pdb $y_pdb
vwire m3 $x_pdb $y_pdb $y_switch_gate 0.3
hwire m2 $y_pd $fet(xmpn,x) $x_edge 0.3

# NMOS source to the substrate ring, PMOS source to the well ring and out
hwire m1 $y_supply $fet(xmpn,source) $ring_x 0.3
mcon $ring_x $y_supply
strip_via $fet(xmpp,source) $y_supply
hwire m2 $y_supply $fet(xmpp,source) $x_edge 0.3

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
# The substrate ring also crosses the gap between the rows, because the
# middle of a 16 um finger is otherwise more than 15 um from a tap (LU.2).
set ring_bottom [expr {$fet(lower0,bottom) - 1.0}]
set ring_top    [expr {$fet(upper0,top) + 1.0}]
set well_left   [expr {$x_pmos - 2.0}]
set well_right  [expr {$x_pmos + 2.0}]
load bias -silent
set y_ring_middle [expr {($y_lower_gate + $y_upper_gate) / 2.0}]
foreach {y1 y2} [list $ring_bottom $y_ring_middle $y_ring_middle $ring_top] {
    box [internal -$ring_x] [internal $y1] [internal $ring_x] [internal $y2]
    sky130::subconn_guard_draw
}
box [internal $well_left] [internal [expr {$y_supply - 0.8}]] \
    [internal $well_right] [internal [expr {$y_pd + 0.8}]]
sky130::nwell_draw

# vss line to the ring at both ends, the well ring onto the vdd line
set y_vss [expr {$y_lower + [dict get $lower_lines vss]}]
hwire m2 $y_vss -$ring_x $ring_x 0.4
foreach side {-1 1} {
    mcon [expr {$side * $ring_x}] $y_vss
    via1 [expr {$side * $ring_x}] $y_vss
}
mcon $well_right $y_supply
via1 $well_right $y_supply

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
load bias -silent
label_port iref      m2 [expr {$line_left(upper,iref) + 0.3}] $y_iref
label_port pd        m2 [expr {$x_edge - 0.3}] $y_pd
label_port ibias_dac m2 [expr {$x_edge - 0.3}] $y_out_dac
label_port ibias_amp m2 [expr {$x_edge - 0.3}] $y_out_amp
label_port vdd       m2 [expr {$x_edge - 0.3}] $y_supply
label_port vss       m2 [expr {-$ring_x + 0.5}] $y_vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
load bias
select top cell
save bias
gds write bias.gds
lef write bias.lef
quit -noprompt
