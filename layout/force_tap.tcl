# force_tap: 200 ohm rppd from the pad to TAP, and a tiny gated p+ and n+ stripe at TAP

# The build driver has sourced it already, and sourcing it again would clear the records
if {[info procs record] eq ""} {
    source layout/common.tcl
}
load force_tap

namespace eval ::tap_layout {
    variable junction_prefix force
    variable stripe_width 0.3
    variable up_half 2.2
    variable up_gate 0.5
    variable down_half 1.0
    variable down_gate 0.6
    variable series {w 12 l 8.9}
}

source layout/tap_cell.tcl
::tap_layout::draw
namespace delete ::tap_layout
write_cell force_tap
