# ==============================================================================
# draw.tcl  Drawing helpers shared by the block scripts
# ==============================================================================
# Sourced by each layout script after `snap internal` and `set grid 200`.
# Coordinates are in um and converted to internal units on the grid; every
# device itself comes from the kit's generators.

proc internal {value} {
    global grid
    return [expr {int(round($value * $grid))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stacks, cut layer with its metal pads
proc mcon {x y} {square li $x $y 0.17; square m1 $x $y 0.29; square mcon $x $y 0.17}
proc via1 {x y} {square m1 $x $y 0.38; square m2 $x $y 0.38; square via1 $x $y 0.26}
proc via2 {x y} {square m2 $x $y 0.40; square m3 $x $y 0.40; square via2 $x $y 0.28}

# wires by center line
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc label_port {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# one generated device in a cell of its own; the layer of its diffusion
# contacts is kept for the scripts that place transistors by their strips
proc device {cell generator parameters} {
    global contact_layer
    set contact_layer($cell) [expr {[string match *pfet* $generator] ? "pdiffc" : "ndiffc"}]
    load $cell -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged
    save $cell
}

# bounding box in um of the given layers in a cell
proc cell_bbox {cell layers} {
    load $cell -silent
    select top cell
    select area $layers
    set values [select bbox]
    select clear
    set result {}
    foreach value $values {lappend result [expr {$value / 200.0}]}
    return $result
}

proc via3 {x y} {square m3 $x $y 0.50; square m4 $x $y 0.50; square via3 $x $y 0.32}

# via on a gate contact, flat so that it clears the diffusion strips
proc gate_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# via on a diffusion strip, its metal1 stretched along the strip
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square m2 $x $y 0.40
    square via1 $x $y 0.26
}

# a strip's metal1 run from one height to a via at another
proc strip_to {x from y} {
    vwire m1 $x $from $y 0.23
    strip_via $x $y
}

# Place a transistor cell in the top cell, whose name the script keeps in
# top, with the middle of its diffusion strips at x, y. The orientation is
# Magic's: "" as drawn (drain left), "h" mirrored (drain right), "v" upside
# down and "180" both. Records the drain and source strip positions, the
# strip span and the gate contact heights.
proc fet {name cell x y {orientation ""}} {
    global fet contact_layer top
    set contacts [cell_bbox $cell $contact_layer($cell)]
    set gates [cell_bbox $cell polycont]
    set sx [expr {$orientation in {h 180} ? -1 : 1}]
    set sy [expr {$orientation in {v 180} ? -1 : 1}]
    set ymid [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0}]
    set yorigin [expr {$y - $sy * $ymid}]
    load $top -silent
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [internal $x] [internal $yorigin]
    } else {
        getcell $cell $orientation child 0 0 parent [internal $x] [internal $yorigin]
    }
    set fet($name,x)      $x
    set fet($name,drain)  [expr {$x + $sx * ([lindex $contacts 0] + 0.085)}]
    set fet($name,source) [expr {$x + $sx * ([lindex $contacts 2] - 0.085)}]
    set ends [lsort -real [list [expr {$yorigin + $sy * [lindex $contacts 1]}] \
        [expr {$yorigin + $sy * [lindex $contacts 3]}]]]
    set fet($name,bottom) [lindex $ends 0]
    set fet($name,top)    [lindex $ends 1]
    set pads [lsort -real [list [expr {$yorigin + $sy * ([lindex $gates 1] + 0.085)}] \
        [expr {$yorigin + $sy * ([lindex $gates 3] - 0.085)}]]]
    set fet($name,gate_low)  [lindex $pads 0]
    set fet($name,gate_high) [lindex $pads 1]
}
