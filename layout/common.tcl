# Shared drawing procedures of the pad-cell layout

if {![info exists layout_dir]} {
    set layout_dir build/layout
}
file mkdir $layout_dir

# path and junction records, read by scripts/layout_figures.py; kept when a leaf script
# sources this file again
if {![info exists layout_records]} {
    set layout_records {}
}

proc box_um {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
}

proc paint_box {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Metal levels 1 to 7 are Metal1 to Metal5, TopMetal1 and TopMetal2.
proc via_name {level} {
    return [lindex {cont via1 via2 via3 via4 via5 via6} [expr {$level - 1}]]
}

# Metal from level 'from' to level 'to' over one box, with a via array on
# every level between; Magic fills each via box with the kit's array at GDS output.
proc paint_stack {x0 y0 x1 y1 from to} {
    box_um $x0 $y0 $x1 $y1
    for {set level $from} {$level <= $to} {incr level} {
        paint metal$level
        if {$level < $to} {
            paint [via_name [expr {$level + 1}]]
        }
    }
}

# A record names the cell it was drawn in and its box in that cell's um.
#   strip SEGMENT metalN x|y : metal in series on a discharge path, current along x or y
#   vias SEGMENT cont|viaN   : a contact or via array of a discharge path
#   junction NAME p|n        : one p+ or n+ stripe of a forward-modelled junction
#   tap CELLTAP n|p          : a well tap (n) or substrate tap (p) facing junction stripes
proc record {kind name what x0 y0 x1 y1 {direction -}} {
    global layout_records
    set cell [cellname list self]
    lappend layout_records [list $cell $kind $name $what $x0 $y0 $x1 $y1 $direction]
}

proc write_records {path} {
    global layout_records
    set out [open $path w]
    puts $out "# cell\tkind\tname\twhat\tx0\ty0\tx1\ty1\tdirection"
    foreach entry $layout_records {
        puts $out [join $entry "\t"]
    }
    close $out
}

# record with the box rounded to the nanometre
proc record_box {kind name what x0 y0 x1 y1 {direction -}} {
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [format %.3f $value]
    }
    record $kind $name $what {*}$box $direction
}

# diffusion with a contact array 0.07 um inside and Metal1 over it; returns the array box
proc paint_contacted {diffusion contact x0 y0 x1 y1} {
    paint_box $diffusion $x0 $y0 $x1 $y1
    set box [list [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]]
    paint_box $contact {*}$box
    lassign $box c0 d0 c1 d1
    paint_box metal1 [expr {$c0 - 0.05}] [expr {$d0 - 0.05}] [expr {$c1 + 0.05}] [expr {$d1 + 0.05}]
    return $box
}

# Metal levels from..to over one box with a via array between each pair. Given a
# segment, the vias are recorded, and the strips too where a direction is given.
# TopVia1 is inset 0.35 um, since TopMetal1 must enclose it by 0.42 um and Magic's
# array keeps only 0.1 um from the box edge.
proc via_stack {x0 y0 x1 y1 from to {segment ""} {direction -}} {
    for {set level $from} {$level <= $to} {incr level} {
        paint_box metal$level $x0 $y0 $x1 $y1
        if {$segment ne "" && $direction ne "-"} {
            record_box strip $segment metal$level $x0 $y0 $x1 $y1 $direction
        }
    }
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        set via [via_name $level]
        set inset [dict get {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.35 via6 0.0} $via]
        set box [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]
        paint_box $via {*}$box
        if {$segment ne ""} {
            record_box vias $segment $via {*}$box
        }
    }
}

# A port label on metal, in the cell being drawn; the assembly finds its terminals here
array set port_boxes {}
proc port_label {name layer x0 y0 x1 y1} {
    global port_boxes
    lappend port_boxes([cellname list self],$name) [list $layer $x0 $y0 $x1 $y1]
    box_um $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Terminals of the leaves for the assembly, which runs in a Magic session of its own
proc write_ports {path} {
    global port_boxes
    set out [open $path w]
    foreach key [lsort [array names port_boxes]] {
        puts $out [list set port_boxes($key) $port_boxes($key)]
    }
    close $out
}

# Device from the kit's generator, turned clockwise by turn degrees, with its lower left
# at (x, y); returns its box as placed
proc place_device {device instance x y params {turn 0}} {
    set defaults [sg13g2::${device}_defaults]
    set cellname [magic::gencell_makecell sg13g2::$device {*}[dict merge $defaults $params]]
    # the resistor generators leave Magic in internal units
    units microns
    box_um $x $y $x $y
    getcell $cellname
    identify $instance
    select cell $instance
    if {$turn != 0} {
        clockwise $turn
    }
    set placed [box values]
    move [expr {$x - [lindex $placed 0]}]um [expr {$y - [lindex $placed 1]}]um
    set placed [box values]
    select clear
    return $placed
}

proc write_cell {name} {
    global layout_dir
    set here [pwd]
    cd $layout_dir
    save $name
    gds write $name.gds
    cd $here
}
