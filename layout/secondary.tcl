# secondary: 300 ohm rppd from the pad to INT, and a gated p+ and n+ stripe at INT

# The build driver has sourced it already, and sourcing it again would clear the records
if {[info procs record] eq ""} {
    source layout/common.tcl
}
load secondary

namespace eval ::secondary_layout {
    variable stripe_width 1.26
    variable tap_gap 0.99
    variable tap_width 0.8
    variable slot_width 2.5

    # One gated stripe inside a tap ring, its gate tied to the ring through a 2 kohm rppd
    # in a slot east of the stripe, with the ring's lower left at (x, y). Returns the
    # stripe's west edge and north end, and the ring's north row and east edge.
    proc gated_stripe {junction x y half_length gate_length} {
        variable stripe_width
        variable tap_gap
        variable tap_width
        variable slot_width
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
        set stripe_y0 [expr {$y + $tap_width + $tap_gap}]
        set gate_y0 [expr {$stripe_y0 + $half_length}]
        set gate_y1 [expr {$gate_y0 + $gate_length}]
        set stripe_y1 [expr {$gate_y1 + $half_length}]
        set north [expr {$stripe_y1 + $tap_gap + $tap_width}]

        # tap ring with a column on each side of the stripe and one past the slot
        foreach y0 [list $y [expr {$north - $tap_width}]] {
            paint_contacted $tap $tap_contact $x $y0 $east [expr {$y0 + $tap_width}]
            record_box tap - $tap_type $x $y0 $east [expr {$y0 + $tap_width}]
        }
        foreach x0 [list $x [expr {$stripe_x1 + $tap_gap}] [expr {$east - $tap_width}]] {
            set x1 [expr {$x0 + $tap_width}]
            paint_contacted $tap $tap_contact $x0 [expr {$y + $tap_width}] $x1 [expr {$north - $tap_width}]
            paint_box metal1 [expr {$x0 + 0.02}] [expr {$y + 0.02}] [expr {$x1 - 0.02}] [expr {$north - 0.02}]
            record_box tap - $tap_type $x0 [expr {$y + $tap_width}] $x1 [expr {$north - $tap_width}]
        }

        # the stripe and its gate, contacted in the gap east of it
        paint_box $diffusion $stripe_x0 $stripe_y0 $stripe_x1 $stripe_y1
        foreach {y0 y1} [list $stripe_y0 $gate_y0 $gate_y1 $stripe_y1] {
            set d0 [expr {$y0 == $stripe_y0 ? $y0 + 0.07 : $y0 + 0.2}]
            set d1 [expr {$y1 == $stripe_y1 ? $y1 - 0.07 : $y1 - 0.2}]
            paint_box $diffusion_contact [expr {$stripe_x0 + 0.55}] $d0 [expr {$stripe_x1 - 0.55}] $d1
            record_box junction $junction $junction_type $stripe_x0 $y0 $stripe_x1 $y1
        }
        paint_box metal1 [expr {$stripe_x0 + 0.5}] [expr {$stripe_y0 + 0.02}] [expr {$stripe_x1 - 0.5}] [expr {$stripe_y1 - 0.02}]
        set gate_y [expr {($gate_y0 + $gate_y1) / 2}]
        set contact_x [expr {$stripe_x1 + 0.38}]
        paint_box poly [expr {$stripe_x0 - 0.18}] $gate_y0 [expr {$stripe_x1 + 0.53}] $gate_y1
        paint_box pc [expr {$contact_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$gate_y + 0.08}]
        paint_box metal1 [expr {$contact_x - 0.18}] [expr {$gate_y - 0.15}] [expr {$contact_x + 0.18}] [expr {$gate_y + 0.15}]
        paint_box via1 [expr {$contact_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$contact_x + 0.1}] [expr {$gate_y + 0.1}]

        # gate tie in the slot: top end to the gate line, bottom end to the tap column
        set tie_x [expr {$slot_x0 + ($slot_width - 0.5) / 2}]
        # the resistor is 4.46 um long; its top contact lands on the gate line
        set tie_y [expr {$gate_y - 4.46 + 0.3}]
        place_device rppd tie_$junction $tie_x $tie_y {w 0.5 l 3.6 bar 0 guard 0 vias 0}
        set tie_center [expr {$tie_x + 0.25}]
        paint_box metal1 [expr {$tie_center - 0.23}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.23}] [expr {$tie_y + 4.43}]
        paint_box via1 [expr {$tie_center - 0.1}] [expr {$gate_y - 0.1}] [expr {$tie_center + 0.1}] [expr {$gate_y + 0.1}]
        paint_box metal2 [expr {$contact_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$tie_center + 0.15}] [expr {$gate_y + 0.15}]
        set pad_y [expr {$tie_y + 0.03}]
        paint_box metal1 [expr {$tie_x + 0.02}] $pad_y [expr {$tie_x + 0.48}] [expr {$tie_y + 0.45}]
        paint_box metal1 [expr {$slot_x0 - 0.1}] $pad_y [expr {$tie_x + 0.48}] [expr {$pad_y + 0.42}]

        return [list $stripe_x0 $stripe_y1 [expr {$north - $tap_width}] $east]
    }

    proc draw {} {
        variable stripe_width
        variable tap_width

        # p+ stripe: 2 x 7.95 um x 1.26 um = 20 um2, in an n-well inside a substrate ring
        set ring_x 1.8
        set ring_y 0.0
        set ring_width 0.5
        set well_x [expr {$ring_x + $ring_width + 0.62}]
        set up [gated_stripe secondary_up [expr {$well_x + 0.62}] [expr {$ring_y + $ring_width + 1.24}] 7.95 0.5]
        lassign $up up_x0 up_y1 up_row up_east
        set well_x1 [expr {$up_east + 0.62}]
        set well_y1 [expr {$up_row + $tap_width + 0.62}]
        paint_box nwell $well_x [expr {$ring_y + $ring_width + 0.62}] $well_x1 $well_y1
        set ring_x1 [expr {$well_x1 + 0.62 + $ring_width}]
        set ring_y1 [expr {$well_y1 + 0.62 + $ring_width}]
        paint_contacted hvpsd hvpsc $ring_x $ring_y $ring_x1 [expr {$ring_y + $ring_width}]
        paint_contacted hvpsd hvpsc $ring_x [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1
        paint_contacted hvpsd hvpsc $ring_x $ring_y [expr {$ring_x + $ring_width}] $ring_y1
        paint_contacted hvpsd hvpsc [expr {$ring_x1 - $ring_width}] $ring_y $ring_x1 $ring_y1

        # n+ stripe: 2 x 6.35 um x 1.26 um = 16 um2, in its own substrate tap ring
        set down_x [expr {$ring_x1 + 1.4}]
        set down [gated_stripe secondary_down $down_x 1.74 6.35 0.6]
        lassign $down down_x0 down_y1 down_row down_east

        # INT: both stripes north on Metal2 to a short bus above the ring
        set bus_y0 [expr {$ring_y1 + 0.8}]
        set bus_y1 [expr {$bus_y0 + 0.5}]
        foreach {x0 y1} [list $up_x0 $up_y1 $down_x0 $down_y1] {
            set f0 [expr {$x0 + 0.5}]
            set f1 [expr {$x0 + $stripe_width - 0.5}]
            paint_box metal2 $f0 [expr {$y1 - 3.0}] $f1 $bus_y1
            paint_box via1 [expr {$f0 + 0.03}] [expr {$y1 - 2.97}] [expr {$f1 - 0.03}] [expr {$y1 - 0.08}]
        }
        paint_box metal2 [expr {$up_x0 + 0.5}] $bus_y0 [expr {$down_x0 + $stripe_width - 0.5}] $bus_y1
        port_label INT metal2 [expr {$up_x0 + 0.5}] $bus_y0 [expr {$up_x0 + 1.5}] $bus_y1

        # series resistor above the bus: INT end south on the bus, pad end north
        set series_x [expr {($up_x0 + $down_x0 + $stripe_width) / 2 - 3.0}]
        place_device rppd series $series_x [expr {$bus_y0 + 0.1}] {w 6 l 6.7 bar 0 guard 0 vias 0}
        select cell series
        lassign [box values] rx0 ry0 rx1 ry1
        select clear
        # the generator's contact rows are 0.07 um inside the poly ends
        foreach y0 [list [expr {$ry0 + 0.02}] [expr {$ry1 - 0.28}]] {
            paint_box metal1 [expr {$rx0 + 0.2}] $y0 [expr {$rx1 - 0.2}] [expr {$y0 + 0.26}]
            paint_box via1 [expr {$rx0 + 0.3}] [expr {$y0 + 0.03}] [expr {$rx1 - 0.3}] [expr {$y0 + 0.23}]
        }
        set pad [list [expr {$rx0 + 0.24}] [expr {$ry1 - 0.3}] [expr {$rx1 - 0.24}] $ry1]
        paint_box metal2 {*}$pad
        port_label PAD metal2 {*}$pad

        # rails on Metal2 over the west tap columns
        foreach {name x0 row} [list VDD [expr {$well_x + 0.62}] $up_row VSS $down_x $down_row] {
            set box [list [expr {$x0 + 0.02}] [expr {$row + 0.02}] [expr {$x0 + $tap_width - 0.02}] [expr {$row + $tap_width - 0.02}]]
            paint_box via1 [expr {[lindex $box 0] + 0.06}] [expr {[lindex $box 1] + 0.06}] \
                [expr {[lindex $box 2] - 0.06}] [expr {[lindex $box 3] - 0.06}]
            paint_box metal2 {*}$box
            port_label $name metal2 {*}$box
        }
    }
}

::secondary_layout::draw
namespace delete ::secondary_layout
write_cell secondary
