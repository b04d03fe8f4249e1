# Pad-cell assembly from the leaves' finished GDS

# The leaves are read back as they were written, markers included, since Magic would
# regenerate a child's implants differently under a parent.
source layout/common.tcl
source $layout_dir/ports.tcl

gds readonly true
foreach cell {diode_up diode_down secondary sense_tap force_tap rail_clamp} {
    gds read [file normalize $layout_dir/$cell.gds]
}

foreach cell {pad_cell pad_cell4} {
    if {[catch {source layout/$cell.tcl} error]} {
        puts stderr "layout: $cell failed: $error"
        exit 1
    }
}

write_records $layout_dir/records_assembly.tsv
quit -noprompt
