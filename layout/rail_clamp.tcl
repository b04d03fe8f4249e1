# Rail clamp leaf: timer, drivers and the 2000 um clamp under the VDD and VSS rails

# The rhigh generator leaves Magic in internal units, and place_device reads the
# box in the current ones, so every placement here runs in microns.
units microns
load rail_clamp

namespace eval rail_clamp_draw {

    # Generator hv MOS geometry from its placement point. The pfet sits 0.31 um
    # further in, inside its n-well ring.
    proc mos {kind x y w l nf} {
        set shift [expr {$kind eq "p" ? 0.31 : 0.0}]
        return [dict create kind $kind x $x y $y w $w l $l nf $nf \
            pitch [expr {$l + 0.38}] \
            stripe0 [expr {$x + 0.84 + $shift}] \
            stripe_y0 [expr {$y + 1.12 + $shift}] \
            stripe_y1 [expr {$y + $w + 0.98 + $shift}] \
            m2_y0 [expr {$y + 1.19 + $shift}] \
            m2_y1 [expr {$y + $w + 0.91 + $shift}] \
            pad_x0 [expr {$x + 1.27 + $shift}] \
            pad_bottom [list [expr {$y + 0.685 + $shift}] [expr {$y + 0.975 + $shift}]] \
            pad_top [list [expr {$y + $w + 1.125 + $shift}] [expr {$y + $w + 1.415 + $shift}]] \
            ring_m2 [list [expr {$x + 0.315 + $shift}] [expr {$x + 0.605 + $shift}]]]
    }

    # Metal1 of source/drain stripe i
    proc stripe {dev i} {
        set x0 [expr {[dict get $dev stripe0] + $i * [dict get $dev pitch]}]
        return [list $x0 [expr {$x0 + 0.26}]]
    }

    proc center {dev i} {
        return [expr {[lindex [stripe $dev $i] 0] + 0.13}]
    }

    # Metal2 stripes with Via1
    proc stripes_m2 {dev width} {
        set y0 [dict get $dev m2_y0]
        set y1 [dict get $dev m2_y1]
        for {set i 0} {$i <= [dict get $dev nf]} {incr i} {
            lassign [stripe $dev $i] x0 x1
            set xc [center $dev $i]
            paint_box metal2 [expr {$xc - $width / 2.0}] $y0 [expr {$xc + $width / 2.0}] $y1
            paint_box via1 $x0 $y0 $x1 $y1
        }
    }

    # Metal2 bar over the gate pads, out to x_end
    proc gate_bar {dev side x_end} {
        lassign [dict get $dev pad_$side] y0 y1
        set x0 [dict get $dev pad_x0]
        set last [expr {$x0 + ([dict get $dev nf] - 1) * [dict get $dev pitch] + [dict get $dev l] - 0.22}]
        if {$x_end < $last} {
            set x_end $last
        }
        paint_box metal2 $x0 $y0 $x_end $y1
    }

    # Via2 from the drains (parity 0) or sources (1) into a Metal3 bar over y0..y1
    proc collect {dev parity width y0 y1} {
        set boxes {}
        for {set i $parity} {$i <= [dict get $dev nf]} {incr i 2} {
            set xc [center $dev $i]
            set box [list [expr {$xc - $width / 2.0}] [expr {$y0 + 0.05}] \
                         [expr {$xc + $width / 2.0}] [expr {$y1 - 0.05}]]
            paint_box via2 {*}$box
            lappend boxes $box
        }
        return $boxes
    }

    # Metal2 up to Metal4
    proc drop {x0 y0 x1 y1} {
        paint_stack $x0 $y0 $x1 $y1 2 4
    }

    # Metal3 up to the band above
    proc to_band {x0 y0 x1 y1} {
        paint_stack $x0 $y0 $x1 $y1 3 5
        paint_box via5 $x0 $y0 $x1 $y1
    }

    # Gate bar out to x1, up to Metal4 and on to a bus
    proc gate_drop {dev side x0 x1 bus} {
        gate_bar $dev $side $x1
        lassign [dict get $dev pad_$side] y0 y1
        drop $x0 $y0 $x1 $y1
        if {$bus ne ""} {
            jog $x0 $x1 $y0 $bus
        }
    }

    # Via2 from a device's tap ring (its west side) into the Metal3 above
    proc ring_via {dev y0 y1} {
        lassign [dict get $dev ring_m2] x0 x1
        paint_box via2 $x0 $y0 $x1 $y1
    }

    # Metal4 jog onto a Metal3 bus
    proc jog {x0 x1 y_from bus} {
        lassign $bus b0 b1
        paint_box metal4 $x0 [expr {min($y_from, $b0)}] $x1 [expr {max($y_from, $b1)}]
        paint_box via3 $x0 [expr {$b0 + 0.05}] $x1 [expr {$b1 - 0.05}]
    }
}

proc rail_clamp_draw::draw {} {
    # Floorplan in um: timer capacitor and resistor south of the rails, the clamp
    # rows (x 1.5 to 52.4) and the drivers (x 54.5 to 78.5) under them
    set vss_band {47.5 71.75}
    set vdd_band {74.15 98.0}
    # The VSS band's TopMetal2 stops 5 um short of the VDD band's: both are wider than
    # 5 um and run side by side for the whole rail (TM2.bR); its TopMetal1 keeps the
    # full band
    set vss_top2 [expr {[lindex $vdd_band 0] - 5.0}]

    # VSS column: diode_down and the small cells reach the VSS band on TopMetal1 through
    # a gap in the VDD band's TopMetal1, under its TopMetal2; the VDD band's TopMetal1
    # keeps 1.64 um (TM1.b) from it and encloses the drivers' TopVia1 by 0.42 um (TV1.d)
    set vss_column {41.0 53.3}
    set vdd_west {0 39.36}
    set vdd_east {54.96 80}

    # rails
    lassign $vss_band y0 y1
    paint_box metal6 0 $y0 80 $y1
    paint_box metal7 0 $y0 80 $vss_top2
    record strip rail_vss metal7 0 $y0 80 $vss_top2 x
    record strip rail_vss metal6 0 $y0 80 $y1 x
    lassign $vdd_band y0 y1
    paint_box metal7 0 $y0 80 $y1
    record strip rail_vdd metal7 0 $y0 80 $y1 x
    foreach piece [list $vdd_west $vdd_east] {
        paint_box metal6 [lindex $piece 0] $y0 [lindex $piece 1] $y1
    }
    lassign $vss_column x0 x1
    paint_box metal6 $x0 [lindex $vss_band 1] $x1 [lindex $vdd_band 1]
    record strip down_rail metal6 $x0 [lindex $vss_band 1] $x1 [lindex $vdd_band 1] y

    # Clamp: four rows of 50 fingers of 10 um, each row in its own tap ring. Rings
    # that share a side put their contacts 0.1 um apart (Cnt.b), so the rows are
    # 12.02 um apart and their rings are joined on Metal1.
    set clamp_rows {}
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {48.9 + 12.02 * $row}]
        place_device sg13_hv_nmos clamp_$row 1.5 $y {w 10 l 0.6 nf 50 guard 1 viasrc 0 viadrn 0 viagate 100}
        lappend clamp_rows [mos n 1.5 $y 10 0.6 50]
    }

    # 0.62 um of Metal2 for two columns of Via2
    foreach dev $clamp_rows {
        stripes_m2 $dev 0.62
    }

    # gate strap
    foreach dev $clamp_rows {
        gate_bar $dev bottom 53.5
        gate_bar $dev top 53.5
    }
    paint_box metal2 52.7 49.5 53.5 96.5
    label gate FreeSans 0.3um 0 0 0 c metal2

    # Metal3 collectors, sources low and drains high in every row
    set s_bars {}
    set d_bars {}
    foreach dev $clamp_rows {
        set y [dict get $dev y]
        lappend s_bars [list [expr {$y == 48.9 ? 48.2 : $y - 0.05}] [expr {$y + 5.9}]]
        lappend d_bars [list [expr {$y + 6.2}] [expr {$y + 11.15}]]
    }
    foreach dev $clamp_rows s_bar $s_bars d_bar $d_bars {
        set y [dict get $dev y]
        paint_box metal3 2.0 [lindex $s_bar 0] 52.0 [lindex $s_bar 1]
        paint_box metal3 2.0 [lindex $d_bar 0] 52.0 [lindex $d_bar 1]
        foreach box [collect $dev 1 0.62 [expr {$y + 1.19}] [expr {$y + 5.9}]] {
            record vias clamp_vss via2 {*}$box
        }
        foreach box [collect $dev 0 0.62 [expr {$y + 6.2}] [expr {$y + 10.91}]] {
            record vias clamp_vdd via2 {*}$box
        }
        for {set i 0} {$i <= 50} {incr i} {
            set segment [expr {$i % 2 ? "clamp_vss" : "clamp_vdd"}]
            lassign [stripe $dev $i] x0 x1
            record vias $segment cont $x0 [expr {$y + 1.05}] $x1 [expr {$y + 11.05}]
            record vias $segment via1 $x0 [expr {$y + 1.19}] $x1 [expr {$y + 10.91}]
        }
    }

    # tap rings to the bottom source collector
    foreach dev [lrange $clamp_rows 0 2] {
        set y [dict get $dev y]
        paint_box metal1 2.0 [expr {$y + 11.56}] 52.0 [expr {$y + 12.56}]
    }
    paint_box metal1 2.0 48.2 52.3 49.35
    paint_box metal2 2.0 48.25 52.3 49.05
    paint_box via1 2.1 48.3 52.2 49.0
    paint_box via2 2.1 48.3 52.2 49.0

    # Metal4 and Metal5 bars, drain and source in turn, each with TopVia1 under its own band
    for {set bar 0} {$bar < 16} {incr bar} {
        set x0 [expr {2.0 + 3.15 * $bar}]
        set x1 [expr {$x0 + 2.75}]
        if {$bar % 2} {
            set segment clamp_vss
            set collectors $s_bars
            lassign $vss_band band_y0 band_y1
            set via_y0 49.2
            set via_y1 [expr {$band_y1 - 0.45}]
        } else {
            set segment clamp_vdd
            set collectors $d_bars
            lassign $vdd_band band_y0 band_y1
            set via_y0 [expr {$band_y0 + 0.45}]
            set via_y1 96.9
        }
        paint_box metal4 $x0 49.2 $x1 97.0
        paint_box metal5 $x0 49.2 $x1 97.0
        paint_box via4 [expr {$x0 + 0.05}] 49.25 [expr {$x1 - 0.05}] 96.95
        record vias $segment via4 [expr {$x0 + 0.05}] 49.25 [expr {$x1 - 0.05}] 96.95
        foreach collector $collectors {
            lassign $collector y0 y1
            set y0 [expr {max($y0, 49.2)}]
            set box [list [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]]
            paint_box via3 {*}$box
            record vias $segment via3 {*}$box
        }
        # drain bars under the VSS column reach VDD through their row collectors only
        if {$segment eq "clamp_vdd" && $x1 > [lindex $vdd_west 1] && $x0 < [lindex $vdd_east 0]} {
            continue
        }
        paint_box via5 $x0 $via_y0 $x1 $via_y1
        record vias $segment via5 $x0 $via_y0 $x1 $via_y1
        record strip $segment metal4 $x0 49.2 $x1 97.0 yd
        record strip $segment metal5 $x0 49.2 $x1 97.0 yd
    }

    # Drivers: nfets under the VSS band, pfets under the VDD band, each with
    # its source and tap ring stacked straight up to its band
    place_device sg13_hv_nmos driver_n3 54.6 55.0 {w 10 l 0.6 nf 4 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_nmos driver_n2 62.4 55.0 {w 8 l 0.6 nf 4 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_nmos driver_n1 70.6 55.0 {w 4 l 0.6 nf 1 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_pmos driver_p1 54.8 72.9 {w 8 l 0.5 nf 2 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_pmos driver_p2 61.8 72.9 {w 8 l 0.5 nf 2 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_pmos latch 70.4 72.9 {w 1 l 1 nf 1 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    place_device sg13_hv_pmos driver_p3 54.8 84.6 {w 10 l 0.5 nf 24 guard 1 viasrc 0 viadrn 0 viagate 100 viagl 100}
    set n3 [mos n 54.6 55.0 10 0.6 4]
    set n2 [mos n 62.4 55.0 8 0.6 4]
    set n1 [mos n 70.6 55.0 4 0.6 1]
    set p1 [mos p 54.8 72.9 8 0.5 2]
    set p2 [mos p 61.8 72.9 8 0.5 2]
    set pl [mos p 70.4 72.9 1 1.0 1]
    set p3 [mos p 54.8 84.6 10 0.5 24]
    foreach dev [list $n3 $n2 $n1 $p1 $p2 $pl $p3] {
        stripes_m2 $dev 0.3
    }

    # buses between the two halves
    set bus_timer {67.5 68.3}
    set bus_first {68.9 69.7}
    set bus_second {70.3 71.1}
    paint_box metal3 60.5 [lindex $bus_timer 0] 75.6 [lindex $bus_timer 1]
    paint_box metal3 59.4 [lindex $bus_first 0] 74.5 [lindex $bus_first 1]
    paint_box metal3 61.6 [lindex $bus_second 0] 75.3 [lindex $bus_second 1]
    box_um 60.5 67.5 75.6 68.3
    label timer FreeSans 0.3um 0 0 0 c metal3
    box_um 59.4 68.9 74.5 69.7
    label first FreeSans 0.3um 0 0 0 c metal3
    box_um 61.6 70.3 75.3 71.1
    label second FreeSans 0.3um 0 0 0 c metal3

    # n3, 40 um
    set y [dict get $n3 y]
    paint_box metal3 54.9 [expr {$y + 1.3}] 59.8 [expr {$y + 5.85}]
    paint_box metal3 52.7 [expr {$y + 6.25}] 59.8 [expr {$y + 10.91}]
    collect $n3 1 0.3 [expr {$y + 1.3}] [expr {$y + 5.85}]
    collect $n3 0 0.3 [expr {$y + 6.25}] [expr {$y + 10.91}]
    ring_via $n3 [expr {$y + 1.35}] [expr {$y + 5.8}]
    paint_box via2 52.75 [expr {$y + 6.3}] 53.45 [expr {$y + 10.86}]
    to_band 54.9 [expr {$y + 1.3}] 59.8 [expr {$y + 5.85}]
    gate_bar $n3 bottom 0
    gate_drop $n3 top 61.6 62.2 $bus_second

    # n2, 32 um
    set y [dict get $n2 y]
    paint_box metal3 62.7 [expr {$y + 1.3}] 67.5 [expr {$y + 4.9}]
    paint_box metal3 62.9 [expr {$y + 5.2}] 69.2 [expr {$y + 8.91}]
    collect $n2 1 0.3 [expr {$y + 1.3}] [expr {$y + 4.9}]
    collect $n2 0 0.3 [expr {$y + 5.2}] [expr {$y + 8.91}]
    ring_via $n2 [expr {$y + 1.35}] [expr {$y + 4.85}]
    to_band 62.7 [expr {$y + 1.3}] 67.5 [expr {$y + 4.9}]
    paint_box via3 68.6 [expr {$y + 5.25}] 69.2 [expr {$y + 8.86}]
    jog 68.6 69.2 [expr {$y + 5.2}] $bus_second
    gate_bar $n2 bottom 0
    gate_drop $n2 top 69.7 70.3 $bus_first

    # n1, 4 um
    set y [dict get $n1 y]
    paint_box metal3 70.9 [expr {$y + 1.3}] 72.75 [expr {$y + 2.9}]
    paint_box metal3 71.4 [expr {$y + 3.3}] 74.5 [expr {$y + 4.91}]
    collect $n1 1 0.3 [expr {$y + 1.3}] [expr {$y + 2.9}]
    collect $n1 0 0.3 [expr {$y + 3.3}] [expr {$y + 4.91}]
    ring_via $n1 [expr {$y + 1.35}] [expr {$y + 2.85}]
    to_band 70.9 [expr {$y + 1.3}] 72.75 [expr {$y + 2.9}]
    paint_box via3 73.9 [expr {$y + 3.35}] 74.5 [expr {$y + 4.86}]
    jog 73.9 74.5 [expr {$y + 3.3}] $bus_first
    gate_bar $n1 bottom [expr {[dict get $n1 pad_x0] + 0.6}]
    gate_drop $n1 top 75.0 75.6 {}

    # p1, 16 um
    set y [dict get $p1 y]
    paint_box metal3 55.9 [expr {$y + 1.6}] 60.0 [expr {$y + 5.2}]
    paint_box metal3 55.4 [expr {$y + 5.5}] 58.3 [expr {$y + 9.22}]
    collect $p1 0 0.3 [expr {$y + 1.6}] [expr {$y + 5.2}]
    collect $p1 1 0.3 [expr {$y + 5.5}] [expr {$y + 9.22}]
    ring_via $p1 [expr {$y + 5.55}] [expr {$y + 9.17}]
    to_band 55.4 [expr {$y + 5.5}] 58.3 [expr {$y + 9.22}]
    paint_box via3 59.4 [expr {$y + 1.65}] 60.0 [expr {$y + 5.15}]
    jog 59.4 60.0 [expr {$y + 5.2}] $bus_first
    gate_bar $p1 top 0
    gate_drop $p1 bottom 60.5 61.1 $bus_timer

    # p2, 16 um
    set y [dict get $p2 y]
    paint_box metal3 62.9 [expr {$y + 1.6}] 67.1 [expr {$y + 5.2}]
    paint_box metal3 62.4 [expr {$y + 5.5}] 65.3 [expr {$y + 9.22}]
    collect $p2 0 0.3 [expr {$y + 1.6}] [expr {$y + 5.2}]
    collect $p2 1 0.3 [expr {$y + 5.5}] [expr {$y + 9.22}]
    ring_via $p2 [expr {$y + 5.55}] [expr {$y + 9.17}]
    to_band 62.4 [expr {$y + 5.5}] 65.3 [expr {$y + 9.22}]
    paint_box via3 66.5 [expr {$y + 1.65}] 67.1 [expr {$y + 5.15}]
    jog 66.5 67.1 [expr {$y + 5.2}] $bus_second
    gate_bar $p2 top 0
    gate_drop $p2 bottom 67.6 68.2 $bus_first

    # latch, source and ring tied north of it
    set y [dict get $pl y]
    set xc [center $pl 0]
    drop [expr {$xc - 0.15}] [expr {$y + 1.55}] [expr {$xc + 0.15}] [expr {$y + 2.17}]
    jog [expr {$xc - 0.15}] [expr {$xc + 0.15}] [expr {$y + 2.17}] $bus_timer
    lassign [dict get $pl pad_bottom] g0 g1
    set gx [dict get $pl pad_x0]
    drop [expr {$gx + 0.12}] $g0 [expr {$gx + 0.62}] $g1
    jog [expr {$gx + 0.12}] [expr {$gx + 0.62}] $g1 $bus_first
    set xs [center $pl 1]
    paint_box via2 [expr {$xs - 0.15}] [expr {$y + 1.55}] [expr {$xs + 0.15}] [expr {$y + 2.17}]
    paint_box metal3 [expr {$xs - 0.15}] [expr {$y + 1.55}] [expr {$xs + 0.15}] [expr {$y + 4.4}]
    paint_box metal1 70.7 [expr {$y + 2.9}] 71.3 [expr {$y + 3.7}]
    paint_stack 70.6 [expr {$y + 3.6}] 73.4 [expr {$y + 5.0}] 1 3
    to_band 70.6 [expr {$y + 3.6}] 73.4 [expr {$y + 5.0}]

    # p3, 240 um
    set y [dict get $p3 y]
    paint_box metal3 52.7 [expr {$y + 1.6}] 77.5 [expr {$y + 6.3}]
    paint_box metal3 55.4 [expr {$y + 6.6}] 77.5 [expr {$y + 11.22}]
    collect $p3 0 0.3 [expr {$y + 1.6}] [expr {$y + 6.3}]
    collect $p3 1 0.3 [expr {$y + 6.6}] [expr {$y + 11.22}]
    ring_via $p3 [expr {$y + 6.65}] [expr {$y + 11.17}]
    paint_box via2 52.75 [expr {$y + 1.65}] 53.45 [expr {$y + 6.25}]
    to_band 55.4 [expr {$y + 6.6}] 77.5 [expr {$y + 11.22}]
    gate_bar $p3 top 0
    gate_drop $p3 bottom 74.7 75.3 $bus_second

    # Timer capacitor, kept out from under the rails: four units, since the
    # generator stops at 30 um. The bottom plates merge on Metal5.
    set unit 0
    foreach {x y} {1.6 1.6 24.2 1.6 1.6 24.2 24.2 24.2} {
        place_device cap_cmim timer_cap_$unit $x $y {w 20.97 l 20.97}
        incr unit
    }
    paint_box metal5 1.6 1.6 46.37 48.7
    paint_box via5 2.0 47.95 46.0 48.6
    # top plates, then east to the timer track
    paint_box metal6 21.0 12.0 26.5 14.0
    paint_box metal6 21.0 34.5 26.5 36.5
    paint_box metal6 12.0 21.0 14.0 26.5
    paint_box metal6 34.5 21.0 36.5 26.5
    paint_box metal6 44.0 36.7 50.5 40.3
    paint_box metal5 47.6 37.1 50.4 39.9
    paint_box via5 47.7 37.2 50.3 39.8
    paint_box via4 47.7 37.2 50.3 39.8
    paint_box metal4 47.6 37.1 50.4 39.9
    paint_box metal4 47.7 38.0 75.6 39.0
    paint_box metal4 75.0 38.0 75.6 68.3
    paint_box via3 75.0 67.55 75.6 68.25

    # Timer resistor, 16 segments with the generator's bends. Its l of 31.63 um
    # extracts as 31.00 um with b=15. The west head is VDD, the east one the timer.
    set resistor [magic::gencell_makecell sg13g2::rhigh {*}[dict merge [sg13g2::rhigh_defaults] \
        {w 0.5 l 31.63 nx 16 snake 1 bar 0 vias 0 res_to_endcont 0.48 viagl 100}]]
    units microns
    box_um 56.0 18.6 56.0 18.6
    getcell $resistor
    identify timer_resistor
    lassign [instance list abutment timer_resistor] ax0 ay0 ax1 ay1
    select clear
    select cell timer_resistor
    move [expr {56.0 - ($ax0 + $ax1) / 2.0}]um [expr {18.6 - ($ay0 + $ay1) / 2.0}]um
    select clear
    # head contacts, 0.265 um below the body
    set head_vdd [list [expr {56.0 - 7.5 * 0.98}] [expr {18.6 - 31.63 / 2.0 - 0.265}]]
    set head_timer [list [expr {56.0 + 7.5 * 0.98}] [expr {18.6 - 31.63 / 2.0 - 0.265}]]

    # The generator leaves the east head 0.33 um short of the body.
    lassign $head_timer hx hy
    paint_box poly [expr {$hx - 0.25}] $hy [expr {$hx + 0.25}] [expr {$hy + 0.48}]

    # heads up to Metal4 (timer) and Metal5 (VDD)
    foreach head [list $head_vdd $head_timer] top {5 4} {
        lassign $head hx hy
        paint_box metal1 [expr {$hx - 0.25}] [expr {$hy - 0.17}] [expr {$hx + 0.25}] [expr {$hy + 0.17}]
        paint_box via1 [expr {$hx - 0.2}] [expr {$hy - 0.12}] [expr {$hx + 0.2}] [expr {$hy + 0.12}]
        paint_stack [expr {$hx - 0.35}] [expr {$hy - 0.3}] [expr {$hx + 0.35}] [expr {$hy + 0.3}] 2 $top
    }
    lassign $head_timer hx hy
    paint_box metal4 [expr {$hx - 0.3}] [expr {$hy - 0.3}] [expr {$hx + 0.3}] 39.0

    # ring to the capacitor's bottom plate
    paint_stack 47.695 8.0 47.985 30.0 2 5
    paint_box metal5 46.0 8.0 47.985 30.0

    # VDD strap
    lassign $head_vdd hx hy
    paint_box metal5 [expr {$hx - 0.35}] [expr {$hy - 0.4}] 78.3 [expr {$hy + 0.6}]
    paint_box metal5 76.3 [expr {$hy - 0.4}] 78.3 84.0
    paint_box via5 76.3 74.6 78.3 84.0

    # TopVia2 last, 0.3 um in from the cell edge to keep 1.06 um to an abutted cell
    paint_box via6 0.3 [lindex $vss_band 0] 79.7 $vss_top2
    paint_box via6 0.3 [lindex $vdd_band 0] [lindex $vdd_west 1] [lindex $vdd_band 1]
    paint_box via6 [lindex $vdd_east 0] [lindex $vdd_band 0] 79.7 [lindex $vdd_band 1]

    port_label VDD metal7 2.0 90.0 3.0 91.0
    port_label VSS metal7 2.0 60.0 3.0 61.0
}

rail_clamp_draw::draw
write_cell rail_clamp
namespace delete rail_clamp_draw

