# diode_down: gated n+ stripes in the substrate, VSS to pad

# The build driver has sourced it already, and sourcing it again would clear the records
if {[info procs record] eq ""} {
    source layout/common.tcl
}
load diode_down

namespace eval ::diode_down_layout {
    # stripes of the kit's ESD cell: 1.26 um wide, 0.99 um from a tap on each long side
    variable stripe_width 1.26
    variable tap_gap 0.99
    variable tap_width 0.8
    variable stripes 7
    variable half_length 11.15
    variable gate_length 0.6
    variable pitch [expr {$stripe_width + 2 * $tap_gap + $tap_width}]

    # Pad and rail plates end this far either side of the gate line. At 3 um their overlap
    # put the pad at 0.2009 pF at ss and 125 C; 4 um costs 15 mohm on each path.
    variable plate_gap 4.0

    # outline: substrate tap columns between the stripes, the gate tie's slot at the east end;
    # placed beside diode_up, so the taps start at x = 41.8 um
    variable tap_west 41.8
    variable slot_west [expr {$tap_west + $stripes * $pitch + $tap_width}]
    variable slot_width 2.5
    variable tap_east [expr {$slot_west + $slot_width + $tap_width}]
    variable tap_south 1.74
    variable stripe_south [expr {$tap_south + $tap_width + $tap_gap}]
    variable gate_south [expr {$stripe_south + $half_length}]
    variable gate_north [expr {$gate_south + $gate_length}]
    variable stripe_north [expr {$gate_north + $half_length}]
    variable tap_north [expr {$stripe_north + $tap_gap + $tap_width}]

    proc column_x {index} {
        variable tap_west
        variable pitch
        return [expr {$tap_west + $index * $pitch}]
    }

    proc stripe_x {index} {
        variable tap_width
        variable tap_gap
        return [expr {[column_x $index] + $tap_width + $tap_gap}]
    }

    proc draw {} {
        foreach name {stripe_width tap_width stripes plate_gap tap_west slot_west slot_width
                      tap_east tap_south stripe_south gate_south gate_north stripe_north tap_north} {
            variable $name
        }

        # substrate taps: a ring, and a column on each side of every stripe
        set inner_south [expr {$tap_south + $tap_width}]
        set inner_north [expr {$tap_north - $tap_width}]
        foreach y0 [list $tap_south $inner_north] {
            set y1 [expr {$y0 + $tap_width}]
            set contact [paint_contacted hvpsd hvpsc $tap_west $y0 $tap_east $y1]
            record_box vias down_rail cont {*}$contact
            record_box tap - p $tap_west $y0 $tap_east $y1
        }
        set columns {}
        for {set index 0} {$index <= $stripes} {incr index} {
            lappend columns [column_x $index]
        }
        lappend columns [expr {$tap_east - $tap_width}]
        foreach x0 $columns {
            set x1 [expr {$x0 + $tap_width}]
            set contact [paint_contacted hvpsd hvpsc $x0 $inner_south $x1 $inner_north]
            paint_box metal1 [expr {$x0 + 0.02}] [expr {$tap_south + 0.02}] [expr {$x1 - 0.02}] [expr {$tap_north - 0.02}]
            record_box vias down_rail cont {*}$contact
            record_box tap - p $x0 $inner_south $x1 $inner_north
        }

        # n+ stripes, each split by one gate into two junctions
        set gate_y [expr {($gate_south + $gate_north) / 2}]
        for {set index 0} {$index < $stripes} {incr index} {
            set x0 [stripe_x $index]
            set x1 [expr {$x0 + $stripe_width}]
            paint_box hvndiff $x0 $stripe_south $x1 $stripe_north
            foreach {y0 y1} [list $stripe_south $gate_south $gate_north $stripe_north] {
                set d0 [expr {$y0 == $stripe_south ? $y0 + 0.07 : $y0 + 0.2}]
                set d1 [expr {$y1 == $stripe_north ? $y1 - 0.07 : $y1 - 0.2}]
                set contact [list [expr {$x0 + 0.21}] $d0 [expr {$x1 - 0.21}] $d1]
                paint_box hvndc {*}$contact
                record_box vias pad_down cont {*}$contact
                record_box junction down n $x0 $y0 $x1 $y1
            }
            paint_box metal1 [expr {$x0 + 0.16}] [expr {$stripe_south + 0.02}] [expr {$x1 - 0.16}] [expr {$stripe_north - 0.02}]

            # gate poly, contacted in the gap east of the stripe and taken up to Metal2
            paint_box poly [expr {$x0 - 0.18}] $gate_south [expr {$x1 + 0.53}] $gate_north
            set contact_x [expr {$x1 + 0.38}]
            paint_box pc [expr {$contact_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$gate_y + 0.08}]
            paint_box metal1 [expr {$contact_x - 0.18}] [expr {$gate_y - 0.15}] [expr {$contact_x + 0.18}] [expr {$gate_y + 0.15}]
            paint_box via1 [expr {$contact_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$contact_x + 0.1}] [expr {$gate_y + 0.1}]
        }

        # 2 kohm gate tie in its own slot, gate line on Metal2 across the stripes
        set tie_x [expr {$slot_west + ($slot_width - 0.5) / 2}]
        # the resistor is 4.46 um long; its top contact lands on the gate line
        set tie_y [expr {$gate_y - 4.46 + 0.3}]
        place_device rppd tie $tie_x $tie_y {w 0.5 l 3.6 bar 0 guard 0 vias 0}
        set tie_center [expr {$tie_x + 0.25}]
        paint_box metal1 [expr {$tie_center - 0.23}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.23}] [expr {$tie_y + 4.43}]
        paint_box via1 [expr {$tie_center - 0.1}] [expr {$gate_y - 0.1}] [expr {$tie_center + 0.1}] [expr {$gate_y + 0.1}]
        paint_box metal2 [expr {[stripe_x 0] + $stripe_width + 0.2}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.15}] [expr {$gate_y + 0.15}]
        set tie_bottom_pad [expr {$tie_y + 0.03}]
        paint_box metal1 [expr {$tie_x + 0.02}] $tie_bottom_pad [expr {$tie_x + 0.48}] [expr {$tie_y + 0.45}]
        paint_box metal1 [expr {$slot_west - 0.1}] $tie_bottom_pad [expr {$tie_x + 0.48}] [expr {$tie_bottom_pad + 0.42}]

        # Metal2 to TopMetal2 plates: pad over the north half, rail over the south half,
        # each landing by Via1 on its own Metal1 fingers and passing over the others
        set plate_west [expr {$tap_west + 0.02}]
        set plate_east [expr {$tap_east - 0.02}]
        set pad_plate [list $plate_west [expr {$gate_y + $plate_gap}] $plate_east [expr {$tap_north - 0.02}]]
        set rail_plate [list $plate_west [expr {$tap_south + 0.02}] $plate_east [expr {$gate_y - $plate_gap}]]
        via_stack {*}$pad_plate 2 7 pad_down y
        via_stack {*}$rail_plate 2 7 down_rail y
        port_label PAD metal7 {*}$pad_plate
        port_label VSS metal7 {*}$rail_plate
        for {set index 0} {$index < $stripes} {incr index} {
            set x0 [expr {[stripe_x $index] + 0.22}]
            set x1 [expr {[stripe_x $index] + $stripe_width - 0.22}]
            set box [list $x0 [lindex $pad_plate 1] $x1 [expr {$stripe_north - 0.08}]]
            paint_box via1 {*}$box
            record_box vias pad_down via1 {*}$box
            record_box strip pad_down metal1 [expr {$x0 - 0.06}] [expr {$stripe_south + 0.02}] [expr {$x1 + 0.06}] [lindex $pad_plate 1] yd
        }
        foreach x0 $columns {
            set box [list [expr {$x0 + 0.08}] [expr {$tap_south + 0.08}] [expr {$x0 + $tap_width - 0.08}] [lindex $rail_plate 3]]
            paint_box via1 {*}$box
            record_box vias down_rail via1 {*}$box
            record_box strip down_rail metal1 [expr {$x0 + 0.02}] [lindex $rail_plate 3] [expr {$x0 + $tap_width - 0.02}] [expr {$tap_north - 0.02}] yd
        }
    }
}

::diode_down_layout::draw
namespace delete ::diode_down_layout
write_cell diode_down
