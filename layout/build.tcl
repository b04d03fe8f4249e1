# Drawn leaves of the pad cell, each written to build/layout/LEAF.gds

source layout/common.tcl

foreach cell {diode_up diode_down secondary sense_tap force_tap rail_clamp} {
    if {[catch {source layout/$cell.tcl} error]} {
        puts stderr "layout: $cell failed: $error"
        exit 1
    }
}

write_records $layout_dir/records_leaves.tsv
write_ports $layout_dir/ports.tcl
quit -noprompt
