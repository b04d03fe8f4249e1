# diode_up: gated p+ stripes in the n-well, pad to VDD

# The build driver has sourced it already, and sourcing it again would clear the records
if {[info procs record] eq ""} {
    source layout/common.tcl
}
load diode_up

namespace eval ::diode_up_layout {
    # stripes of the kit's ESD cell: 1.26 um wide, 0.99 um from a tap on each long side
    variable stripe_width 1.26
    variable tap_gap 0.99
    variable tap_width 0.8
    variable stripes 7
    variable half_length 15.4
    variable gate_length 0.5
    variable pitch [expr {$stripe_width + 2 * $tap_gap + $tap_width}]

    # Metal2 over the finger ends, and the TopMetal bands: pad north, rail south.
    # TopVia2 needs 3.9 um for two rows and 5.9 um for three.
    variable plate_gap 7.0
    variable top_setback 2.0
    variable pad_overhang 0.5
    variable pad_from 3
    variable rail_from 3

    # outline, x: substrate ring, well, tap columns between the stripes, the gate tie's slot
    variable ring_width 0.5
    variable ring_west 1.8
    variable well_west [expr {$ring_west + $ring_width + 0.62}]
    variable tap_west [expr {$well_west + 0.62}]
    variable slot_west [expr {$tap_west + $stripes * $pitch + $tap_width}]
    variable slot_width 2.5
    variable tap_east [expr {$slot_west + $slot_width + $tap_width}]
    variable well_east [expr {$tap_east + 0.62}]
    variable ring_east [expr {$well_east + 0.62 + $ring_width}]

    # outline, y
    variable ring_south 0.0
    variable well_south [expr {$ring_south + $ring_width + 0.62}]
    variable tap_south [expr {$well_south + 0.62}]
    variable stripe_south [expr {$tap_south + $tap_width + $tap_gap}]
    variable gate_south [expr {$stripe_south + $half_length}]
    variable gate_north [expr {$gate_south + $gate_length}]
    variable stripe_north [expr {$gate_north + $half_length}]
    variable tap_north [expr {$stripe_north + $tap_gap + $tap_width}]
    variable well_north [expr {$tap_north + 0.62}]
    variable ring_north [expr {$well_north + 0.62 + $ring_width}]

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

    # A plate from level 'from' to TopMetal2 over one box, fed along its length and
    # drained at one end, with every via array between its levels. Its edge that faces
    # the other plate draws back on TopMetal1 and TopMetal2 by 'top_setback', since their
    # sidewall coupling is the largest.
    proc plate {segment x0 y0 x1 y1 from facing} {
        variable top_setback
        for {set level $from} {$level <= 7} {incr level} {
            set box [list $x0 $y0 $x1 $y1]
            if {$level >= 6} {
                set side [expr {$facing eq "south" ? 1 : 3}]
                set sign [expr {$facing eq "south" ? 1 : -1}]
                lset box $side [expr {[lindex $box $side] + $sign * $top_setback}]
            }
            paint_box metal$level {*}$box
            record_box strip $segment metal$level {*}$box yd
            if {$level > $from} {
                set via [via_name $level]
                set inset [dict get {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.35 via6 0.0} $via]
                lassign $box c0 d0 c1 d1
                set cut [list [expr {$c0 + $inset}] [expr {$d0 + $inset}] [expr {$c1 - $inset}] [expr {$d1 - $inset}]]
                paint_box $via {*}$cut
                record_box vias $segment $via {*}$cut
            }
        }
        return [list $x0 [expr {$facing eq "south" ? $y0 + $top_setback : $y0}] \
                     $x1 [expr {$facing eq "south" ? $y1 : $y1 - $top_setback}]]
    }

    # Finger metal from Metal1 up to just under a plate starting at level 'from'
    proc landing {segment x0 y0 x1 y1 from} {
        for {set level 2} {$level < $from} {incr level} {
            paint_box metal$level $x0 $y0 $x1 $y1
        }
        for {set level 2} {$level <= $from} {incr level} {
            set via [via_name $level]
            set box [list [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]]
            paint_box $via {*}$box
            record_box vias $segment $via {*}$box
        }
    }

    proc draw {} {
        foreach name {stripe_width tap_width stripes half_length gate_length plate_gap top_setback
                      pad_overhang pad_from rail_from ring_width ring_west well_west tap_west slot_west slot_width
                      tap_east well_east ring_east ring_south well_south tap_south stripe_south
                      gate_south gate_north stripe_north tap_north well_north ring_north} {
            variable $name
        }

        # n-well and the substrate ring around it
        paint_box nwell $well_west $well_south $well_east $well_north
        paint_contacted hvpsd hvpsc $ring_west $ring_south $ring_east [expr {$ring_south + $ring_width}]
        paint_contacted hvpsd hvpsc $ring_west [expr {$ring_north - $ring_width}] $ring_east $ring_north
        paint_contacted hvpsd hvpsc $ring_west $ring_south [expr {$ring_west + $ring_width}] $ring_north
        paint_contacted hvpsd hvpsc [expr {$ring_east - $ring_width}] $ring_south $ring_east $ring_north

        # well taps: a ring, and a column on each side of every stripe
        set inner_south [expr {$tap_south + $tap_width}]
        set inner_north [expr {$tap_north - $tap_width}]
        foreach y0 [list $tap_south $inner_north] {
            set y1 [expr {$y0 + $tap_width}]
            set contact [paint_contacted hvnsd hvnsc $tap_west $y0 $tap_east $y1]
            record_box vias up_rail cont {*}$contact
            record_box tap - n $tap_west $y0 $tap_east $y1
        }
        set columns {}
        for {set index 0} {$index <= $stripes} {incr index} {
            lappend columns [column_x $index]
        }
        lappend columns [expr {$tap_east - $tap_width}]
        foreach x0 $columns {
            set x1 [expr {$x0 + $tap_width}]
            set contact [paint_contacted hvnsd hvnsc $x0 $inner_south $x1 $inner_north]
            paint_box metal1 [expr {$x0 + 0.02}] [expr {$tap_south + 0.02}] [expr {$x1 - 0.02}] [expr {$tap_north - 0.02}]
            record_box vias up_rail cont {*}$contact
            record_box tap - n $x0 $inner_south $x1 $inner_north
        }

        # p+ stripes, each split by one gate into two junctions
        set gate_y [expr {($gate_south + $gate_north) / 2}]
        for {set index 0} {$index < $stripes} {incr index} {
            set x0 [stripe_x $index]
            set x1 [expr {$x0 + $stripe_width}]
            paint_box hvpdiff $x0 $stripe_south $x1 $stripe_north
            foreach {y0 y1} [list $stripe_south $gate_south $gate_north $stripe_north] {
                set d0 [expr {$y0 == $stripe_south ? $y0 + 0.07 : $y0 + 0.2}]
                set d1 [expr {$y1 == $stripe_north ? $y1 - 0.07 : $y1 - 0.2}]
                set contact [list [expr {$x0 + 0.21}] $d0 [expr {$x1 - 0.21}] $d1]
                paint_box hvpdc {*}$contact
                record_box vias pad_up cont {*}$contact
                record_box junction up p $x0 $y0 $x1 $y1
            }
            set finger [list [expr {$x0 + 0.16}] [expr {$stripe_south + 0.02}] [expr {$x1 - 0.16}] [expr {$stripe_north - 0.02}]]
            paint_box metal1 {*}$finger

            # gate poly, contacted in the gap east of the stripe and taken up to Metal2
            paint_box poly [expr {$x0 - 0.18}] $gate_south [expr {$x1 + 0.53}] $gate_north
            set contact_x [expr {$x1 + 0.38}]
            paint_box pc [expr {$contact_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$gate_y + 0.08}]
            paint_box metal1 [expr {$contact_x - 0.18}] [expr {$gate_y - 0.15}] [expr {$contact_x + 0.18}] [expr {$gate_y + 0.15}]
            paint_box via1 [expr {$contact_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$contact_x + 0.1}] [expr {$gate_y + 0.1}]
        }

        # 2 kohm gate tie in its own slot of the well, gate line on Metal2 across the stripes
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

        # Plates: pad over the north half, rail over the south half, each from its lowest
        # level up to TopMetal2 and landing by Via1 on its own fingers only
        set pad_plate [list [expr {[stripe_x 0] - 0.5}] [expr {$gate_y + $plate_gap}] \
                           [expr {[stripe_x [expr {$stripes - 1}]] + $stripe_width + 0.5}] [expr {$stripe_north + $pad_overhang}]]
        set rail_plate [list [expr {$tap_west + 0.02}] [expr {$tap_south + 0.02}] \
                            [expr {$tap_east - 0.02}] [expr {$gate_y - $plate_gap}]]
        set pad_terminal [plate pad_up {*}$pad_plate $pad_from south]
        set rail_terminal [plate up_rail {*}$rail_plate $rail_from north]
        port_label PAD metal7 {*}$pad_terminal
        port_label VDD metal7 {*}$rail_terminal

        for {set index 0} {$index < $stripes} {incr index} {
            set x0 [expr {[stripe_x $index] + 0.16}]
            set x1 [expr {[stripe_x $index] + $stripe_width - 0.16}]
            set y0 [lindex $pad_plate 1]
            set y1 [expr {$stripe_north - 0.02}]
            landing pad_up $x0 $y0 $x1 $y1 $pad_from
            record_box strip pad_up metal1 $x0 [expr {$stripe_south + 0.02}] $x1 $y0 yd
        }
        foreach x0 $columns {
            set x0 [expr {$x0 + 0.02}]
            set x1 [expr {$x0 + $tap_width - 0.04}]
            set y1 [lindex $rail_plate 3]
            landing up_rail $x0 [expr {$tap_south + 0.02}] $x1 $y1 $rail_from
            record_box strip up_rail metal1 $x0 $y1 $x1 [expr {$tap_north - 0.02}] yd
        }
    }
}

::diode_up_layout::draw
namespace delete ::diode_up_layout
write_cell diode_up
