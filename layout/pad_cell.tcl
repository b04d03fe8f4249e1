# pad_cell: the protection leaves of one pad and the straps between them

# Floorplan, north to south: the pad entry and the small cells (secondary, sense tap,
# force tap), the primaries (diode_up west, diode_down east), then the clamp with its
# VDD band (TopMetal2) and VSS band (TopMetal1 and TopMetal2). diode_up reaches the VDD
# band on TopMetal2; diode_down reaches the VSS band on TopMetal1 through the column that
# the clamp leaves in the VDD band's TopMetal1. The small cells stay below TopMetal1, so
# the pad straps pass over them, and take VDD and VSS from the primaries' rail plates.

if {![info exists small_cells]} {
    set small_cells {secondary secondary sense_tap sense force_tap force}
}

load pad_cell

namespace eval ::pad_cell_layout {
    variable row_gap 2.5
    variable trunk_width 1.0
    variable offsets
    array set offsets {}

    # A leaf with its own origin at (dx, dy)
    proc place {cell instance dx dy} {
        box_um 0 0 0 0
        getcell $cell child 0 0 parent ${dx}um ${dy}um
        identify $instance
        select clear
    }

    # Leaf bounding box in its own coordinates
    proc extent {cell} {
        load $cell
        select top cell
        set bounds [box values]
        if {![info exists small_cells]} {
    set small_cells {secondary secondary sense_tap sense force_tap force}
}

load pad_cell
        return $bounds
    }

    # A leaf's terminal on one layer, or its lowest, moved into the pad cell
    proc terminal {cell port layer dx dy} {
        global port_boxes
        set found {}
        foreach entry $port_boxes($cell,$port) {
            lassign $entry on x0 y0 x1 y1
            if {$on eq $layer || ($layer eq "lowest" && ($found eq "" || $on < [lindex $found 0]))} {
                set found [list $on [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
        if {$found eq ""} {
            error "$cell has no $port terminal on $layer"
        }
        return [expr {$layer eq "lowest" ? $found : [lrange $found 1 end]}]
    }

    # Top metal wider than 30 um would need slits (Slt.c), and a slit beside a small
    # cell's pad stub leaves a notch, so a strap is kept to 29 um from its west edge;
    # it is recorded over the span y0..y1 of its path
    proc paint_strap {layer x0 y0 x1 y1 segment path_y0 path_y1} {
        set x1 [format %.3f [expr {min($x1, $x0 + 29.0)}]]
        paint_box $layer $x0 $y0 $x1 $y1
        record strip $segment $layer $x0 [format %.3f $path_y0] $x1 [format %.3f $path_y1] y
        return $x1
    }

    proc level {layer} {
        return [string range $layer 5 end]
    }

    proc draw {} {
        variable row_gap
        variable trunk_width
        set width 80.0

        # clamp and rails, as drawn
        place rail_clamp clamp 0 0
        set clamp_top [lindex [extent rail_clamp] 3]

        # primaries one row gap above the clamp
        set row_b [expr {$clamp_top + $row_gap}]
        lassign [extent diode_up] ux0 uy0 ux1 uy1
        lassign [extent diode_down] dx0 dy0 dx1 dy1
        set up_dy [expr {$row_b - $uy0}]
        set down_dy [expr {$row_b - $dy0}]
        place diode_up up 0 $up_dy
        place diode_down down 0 $down_dy
        set primaries_top [expr {max($uy1 + $up_dy, $dy1 + $down_dy)}]

        # rail straps: diode_up to the VDD band on TopMetal2, diode_down into the VSS column
        lassign [terminal diode_up VDD metal7 0 $up_dy] x0 y0 x1 y1
        paint_strap metal7 $x0 [expr {$clamp_top - 1.0}] $x1 [expr {$y0 + 0.5}] up_rail $clamp_top $y0
        lassign [terminal diode_down VSS metal7 0 $down_dy] x0 y0 x1 y1
        set column_x1 53.3
        paint_box metal6 [expr {max($x0, 41.0)}] [expr {$clamp_top - 1.0}] $column_x1 [expr {$y0 + 0.5}]
        record strip down_rail metal6 [expr {max($x0, 41.0)}] $clamp_top $column_x1 $y0 y

        # small cells in a row above the primaries, secondary west
        # two trunks (VSS on Metal4, VDD on Metal3) between the primaries and the small cells
        set row_a [expr {$primaries_top + 3 * $row_gap + 2 * $trunk_width}]
        set x 3.0
        set smalls {}
        global small_cells
        foreach {cell instance} $small_cells {
            lassign [extent $cell] cx0 cy0 cx1 cy1
            place $cell $instance [expr {$x - $cx0}] [expr {$row_a - $cy0}]
            lappend smalls $cell $instance [expr {$x - $cx0}] [expr {$row_a - $cy0}] [expr {$row_a + $cy1 - $cy0}]
            set x [expr {$x + $cx1 - $cx0 + $row_gap}]
        }
        set north 0
        foreach {cell instance sdx sdy stop} $smalls {
            set north [expr {max($north, $stop)}]
        }
        set north [expr {$north + 3.6 + $row_gap}]

        # pad straps over the small cells down to the primaries' pad plates, and the entry bar
        set entry_y0 $north
        set entry_y1 [expr {$north + 6.0}]
        lassign [terminal diode_up PAD metal7 0 $up_dy] px0 py0 px1 py1
        paint_strap metal7 $px0 $py0 $px1 $entry_y1 pad_up $py1 $entry_y0
        set west_x1 $px1
        lassign [terminal diode_down PAD metal7 0 $down_dy] px0 py0 px1 py1
        paint_strap metal7 $px0 $py0 $px1 $entry_y1 pad_down $py1 $entry_y0
        paint_box metal7 3.0 $entry_y0 [expr {$width - 3.0}] $entry_y1
        port_label PAD metal7 [expr {$width / 2 - 1}] [expr {$entry_y1 - 2}] [expr {$width / 2 + 1}] $entry_y1

        # small cells: PAD up to the straps, VDD and VSS down trunks to the primaries' plates
        set vdd_trunk [list [expr {$row_a - $row_gap - $trunk_width}] [expr {$row_a - $row_gap}]]
        set vss_trunk [list [expr {[lindex $vdd_trunk 0] - $row_gap}] [expr {[lindex $vdd_trunk 0] - $row_gap + $trunk_width}]]
        # each small cell's PAD terminal lies on its north edge; a landing of 3 um above it
        # takes the via stack
        foreach {cell instance sdx sdy stop} $smalls {
            lassign [terminal $cell PAD lowest $sdx $sdy] on x0 y0 x1 y1
            set middle [expr {($x0 + $x1) / 2}]
            set land [list [expr {min($x0, $middle - 1.5)}] [expr {$stop + 0.6}] [expr {max($x1, $middle + 1.5)}] [expr {$stop + 3.6}]]
            paint_box $on $x0 $y0 $x1 [lindex $land 3]
            paint_stack {*}$land [level $on] 7
            paint_box metal7 [lindex $land 0] [lindex $land 1] [lindex $land 2] $entry_y1
            foreach {port trunk_level trunk} [list VDD 3 $vdd_trunk VSS 4 $vss_trunk] {
                lassign [terminal $cell $port lowest $sdx $sdy] on x0 y0 x1 y1
                paint_stack $x0 $y0 $x1 $y1 [level $on] $trunk_level
                paint_box metal$trunk_level $x0 [lindex $trunk 0] $x1 $y1
            }
        }
        # trunks along the row's south side, then down the gap between the primaries
        set gap_x0 [expr {$ux1 + 0.8}]
        set trunk_x1 [expr {$width - 3.0}]
        lassign $vdd_trunk t0 t1
        paint_box metal3 3.0 $t0 $trunk_x1 $t1
        set vdd_x [list $gap_x0 [expr {$gap_x0 + $trunk_width}]]
        lassign [terminal diode_up VDD metal7 0 $up_dy] rx0 ry0 rx1 ry1
        paint_box metal3 [lindex $vdd_x 0] [expr {$ry0 + 0.5}] [lindex $vdd_x 1] $t1
        paint_box metal3 [expr {$rx1 - 2.0}] [expr {$ry0 + 0.5}] [lindex $vdd_x 1] [expr {$ry0 + 0.5 + $trunk_width}]
        lassign $vss_trunk t0 t1
        paint_box metal4 3.0 $t0 $trunk_x1 $t1
        set vss_x [list [expr {[lindex $vdd_x 1] + 0.6}] [expr {[lindex $vdd_x 1] + 0.6 + $trunk_width}]]
        lassign [terminal diode_down VSS metal7 0 $down_dy] rx0 ry0 rx1 ry1
        paint_box metal4 [lindex $vss_x 0] [expr {$ry0 + 0.5}] [lindex $vss_x 1] $t1
        paint_box metal4 [lindex $vss_x 0] [expr {$ry0 + 0.5}] [expr {$rx0 + 2.0}] [expr {$ry0 + 0.5 + $trunk_width}]

        # channel-side terminals of the small cells
        foreach {cell port} {secondary INT sense_tap TAP force_tap TAP} {
            foreach {name instance sdx sdy stop} $smalls {
                if {$name eq $cell} {
                    set label [expr {$cell eq "force_tap" ? "FTAP" : $port}]
                    lassign [terminal $cell $port lowest $sdx $sdy] on x0 y0 x1 y1
                    port_label $label $on $x0 $y0 $x1 $y1
                }
            }
        }

        # supplies on the bands
        port_label VDD metal7 2.0 [expr {$clamp_top - 8.0}] 3.0 [expr {$clamp_top - 7.0}]
        port_label VSS metal6 2.0 60.0 3.0 61.0
    }
}

::pad_cell_layout::draw
namespace delete ::pad_cell_layout
write_cell pad_cell
