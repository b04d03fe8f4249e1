# Sense and force taps: a series rppd from the pad to TAP and a gated p+ and n+ stripe at TAP.
# The cell script sets the sizes in ::tap_layout (junction_prefix, stripe_width, up_half, up_gate,
# down_half, down_gate, series) and loads its cell first.

namespace eval ::tap_layout {

    variable tap_gap 0.99
    variable tap_width 0.8
    variable slot_width 1.8
    # the 2 kohm tie is 4.46 um of poly, with 0.58 um to the tap rows at each end
    variable inner_height 5.62
    variable well_margin 0.62

    proc block_width {} {
        variable stripe_width
        variable tap_gap
        variable tap_width
        variable slot_width
        return [expr {3 * $tap_width + 2 * $tap_gap + $stripe_width + $slot_width}]
    }

    proc block_height {} {
        variable tap_width
        variable inner_height
        return [expr {2 * $tap_width + $inner_height}]
    }

    # One gated stripe inside a tap ring, its gate tied to the ring through a 2 kohm rppd
    # in a slot east of the stripe. Lower left of the tap ring at (x, y); returns the x
    # span of the stripe's Metal1 and the foot of its TAP lead.
    proc gated_stripe {junction x y half_length gate_length} {
        variable stripe_width
        variable tap_gap
        variable tap_width
        variable slot_width
        variable inner_height
        if {[string match *up $junction]} {
            set types {hvpdiff hvpdc hvnsd hvnsc}
            set polarity {p n}
        } else {
            set types {hvndiff hvndc hvpsd hvpsc}
            set polarity {n p}
        }
        lassign $types diffusion diffusion_contact tap tap_contact
        lassign $polarity junction_type tap_type

        set stripe_x0 [expr {$x + $tap_width + $tap_gap}]
        set stripe_x1 [expr {$stripe_x0 + $stripe_width}]
        set slot_x0 [expr {$stripe_x1 + $tap_gap + $tap_width}]
        set east [expr {$slot_x0 + $slot_width + $tap_width}]
        set inner_y0 [expr {$y + $tap_width}]
        set north [expr {$inner_y0 + $inner_height + $tap_width}]
        set gate_y [expr {$inner_y0 + $inner_height / 2}]
        set gate_y0 [expr {$gate_y - $gate_length / 2}]
        set gate_y1 [expr {$gate_y + $gate_length / 2}]
        set stripe_y0 [expr {$gate_y0 - $half_length}]
        set stripe_y1 [expr {$gate_y1 + $half_length}]

        # tap ring with a column on each side of the stripe and one past the slot
        foreach y0 [list $y [expr {$north - $tap_width}]] {
            paint_contacted $tap $tap_contact $x $y0 $east [expr {$y0 + $tap_width}]
            record_box tap - $tap_type $x $y0 $east [expr {$y0 + $tap_width}]
        }
        foreach x0 [list $x [expr {$stripe_x1 + $tap_gap}] [expr {$east - $tap_width}]] {
            set x1 [expr {$x0 + $tap_width}]
            paint_contacted $tap $tap_contact $x0 $inner_y0 $x1 [expr {$north - $tap_width}]
            paint_box metal1 [expr {$x0 + 0.02}] [expr {$y + 0.02}] [expr {$x1 - 0.02}] [expr {$north - 0.02}]
            record_box tap - $tap_type $x0 $inner_y0 $x1 [expr {$north - $tap_width}]
        }

        # the stripe and its gate; the contacts are centred on the stripe and Metal1
        # joins both halves over the gate
        paint_box $diffusion $stripe_x0 $stripe_y0 $stripe_x1 $stripe_y1
        set inset [expr {($stripe_width - 0.16) / 2}]
        foreach {y0 y1} [list $stripe_y0 $gate_y0 $gate_y1 $stripe_y1] {
            set d0 [expr {$y0 == $stripe_y0 ? $y0 + 0.07 : $y0 + 0.2}]
            set d1 [expr {$y1 == $stripe_y1 ? $y1 - 0.07 : $y1 - 0.2}]
            paint_box $diffusion_contact [expr {$stripe_x0 + $inset}] $d0 [expr {$stripe_x1 - $inset}] $d1
            record_box junction $junction $junction_type $stripe_x0 $y0 $stripe_x1 $y1
        }
        set metal_x0 [expr {$stripe_x0 + $inset - 0.05}]
        set metal_x1 [expr {$stripe_x1 - $inset + 0.05}]
        paint_box metal1 $metal_x0 [expr {$stripe_y0 + 0.02}] $metal_x1 [expr {$stripe_y1 - 0.02}]
        set contact_x [expr {$stripe_x1 + 0.38}]
        paint_box poly [expr {$stripe_x0 - 0.18}] $gate_y0 [expr {$stripe_x1 + 0.53}] $gate_y1
        paint_box pc [expr {$contact_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$gate_y + 0.08}]
        paint_box metal1 [expr {$contact_x - 0.18}] [expr {$gate_y - 0.15}] [expr {$contact_x + 0.18}] [expr {$gate_y + 0.15}]
        paint_box via1 [expr {$contact_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$contact_x + 0.1}] [expr {$gate_y + 0.1}]

        # gate tie centred in the slot: north end to the gate line, south end to the tap column
        set tie_x [expr {$slot_x0 + ($slot_width - 0.5) / 2}]
        set tie_y [expr {$inner_y0 + ($inner_height - 4.46) / 2}]
        place_device rppd tie_$junction $tie_x $tie_y {w 0.5 l 3.6 bar 0 guard 0 vias 0}
        units microns
        set tie_center [expr {$tie_x + 0.25}]
        paint_box metal1 [expr {$tie_center - 0.23}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.23}] [expr {$tie_y + 4.43}]
        paint_box via1 [expr {$tie_center - 0.1}] [expr {$gate_y - 0.1}] [expr {$tie_center + 0.1}] [expr {$gate_y + 0.1}]
        paint_box metal2 [expr {$contact_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.15}] [expr {$gate_y + 0.15}]
        set pad_y [expr {$tie_y + 0.03}]
        paint_box metal1 [expr {$tie_x + 0.02}] $pad_y [expr {$tie_x + 0.48}] [expr {$tie_y + 0.45}]
        paint_box metal1 [expr {$slot_x0 - 0.1}] $pad_y [expr {$tie_x + 0.48}] [expr {$pad_y + 0.42}]

        # TAP leaves the north half on Metal2, clear of the gate line
        paint_box via1 [expr {$metal_x0 + 0.03}] [expr {$gate_y1 + 0.25}] [expr {$metal_x1 - 0.03}] [expr {$stripe_y1 - 0.1}]
        paint_box metal2 $metal_x0 [expr {$gate_y1 + 0.2}] $metal_x1 [expr {$stripe_y1 - 0.05}]

        return [list $metal_x0 $metal_x1 [expr {$gate_y1 + 0.2}]]
    }

    proc draw {} {
        variable junction_prefix
        variable up_half
        variable up_gate
        variable down_half
        variable down_gate
        variable series
        variable tap_width
        variable well_margin

        set width [block_width]
        set height [block_height]
        # the cell's outline starts at the origin: pSD reaches 0.18 um past the
        # resistor's poly, and the thick-oxide marker 0.27 um past the hv diffusion
        set south 0.27
        set north [expr {$south + 2 * $height + 4 * $well_margin}]

        # series resistor at the west, turned so that its TAP end faces the pair
        set series_y [expr {($south + $north - [dict get $series w]) / 2}]
        set resistor [place_device rppd series 0.18 $series_y [dict merge $series {bar 0 guard 0 vias 0}] 90]
        lassign $resistor rx0 ry0 rx1 ry1

        # n+ stripe at the bottom in its substrate tap ring
        set block_x [expr {$rx1 + 1.0}]
        set down [gated_stripe ${junction_prefix}_down $block_x $south $down_half $down_gate]

        # p+ stripe above it in an n-well; the substrate ring's north row lies between them
        set well_y0 [expr {$south + $height + $well_margin}]
        set up_x [expr {$block_x + $well_margin}]
        set up_y [expr {$well_y0 + $well_margin}]
        set up [gated_stripe ${junction_prefix}_up $up_x $up_y $up_half $up_gate]
        paint_box nwell $block_x $well_y0 [expr {$up_x + $width + $well_margin}] $north

        # both ends: Metal1 to Metal3 over the generator's contact column
        set y0 [expr {$ry0 + 0.2}]
        set y1 [expr {$ry1 - 0.2}]
        foreach {name x0} [list PAD $rx0 TAP [expr {$rx1 - 0.3}]] {
            paint_box metal1 [expr {$x0 + 0.02}] $y0 [expr {$x0 + 0.28}] $y1
            paint_box via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x0 + 0.25}] [expr {$y1 - 0.1}]
            paint_box metal2 [expr {$x0 - 0.02}] $y0 [expr {$x0 + 0.32}] $y1
            paint_box via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x0 + 0.25}] [expr {$y1 - 0.1}]
            set terminal [list [expr {$x0 - 0.02}] $y0 [expr {$x0 + 0.32}] $y1]
            paint_box metal3 {*}$terminal
            port_label $name metal3 {*}$terminal
        }

        # TAP: each stripe west on Metal2 to the resistor's east end
        foreach stripe [list $down $up] {
            lassign $stripe x0 x1 y0
            paint_box metal2 [expr {$rx1 - 0.32}] $y0 $x1 [expr {$y0 + 0.4}]
        }

        # VSS up to Metal4 over the south-east corner of the n+ stripe's ring, VDD up to
        # Metal3 over the south-west corner of the p+ stripe's ring, so that Metal3 can
        # rise to VDD from the south edge clear of the VSS stack; the pad straps pass
        # over the cell on TopMetal2
        set vss_x [expr {$block_x + $width - 2.6}]
        foreach {name x0 y0 top} [list VSS $vss_x $south 4 VDD $up_x $up_y 3] {
            paint_box via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 2.5}] [expr {$y0 + $tap_width - 0.1}]
            via_stack $x0 $y0 [expr {$x0 + 2.6}] [expr {$y0 + 2.6}] 2 $top
            port_label $name metal$top $x0 $y0 [expr {$x0 + 2.6}] [expr {$y0 + 2.6}]
        }
    }
}
