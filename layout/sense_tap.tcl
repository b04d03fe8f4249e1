# sense_tap: 100 ohm rppd from the pad to TAP, and a small gated p+ and n+ stripe at TAP

# The build driver has sourced it already, and sourcing it again would clear the records
if {[info procs record] eq ""} {
    source layout/common.tcl
}
load sense_tap

namespace eval ::tap_layout {
    variable junction_prefix sense
    variable stripe_width 1.0
    variable up_half 1.5
    variable up_gate 0.5
    variable down_half 1.25
    variable down_gate 0.6
    variable series {w 12 l 4.35}
}

source layout/tap_cell.tcl
::tap_layout::draw
namespace delete ::tap_layout
write_cell sense_tap
