# pad_cell4: four pad cells abutted west to east, for the rails and spacing across the joins

load pad_cell4

namespace eval ::pad_cell4_layout {
    proc draw {} {
        global port_boxes
        set pitch 80.0
        for {set index 0} {$index < 4} {incr index} {
            set dx [expr {$index * $pitch}]
            box_um 0 0 0 0
            getcell pad_cell child 0 0 parent ${dx}um 0um
            identify cell$index
            select clear
            foreach port {PAD INT TAP FTAP} {
                lassign [lindex $port_boxes(pad_cell,$port) 0] layer x0 y0 x1 y1
                port_label $port$index $layer [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1
            }
        }
        foreach port {VDD VSS} {
            lassign [lindex $port_boxes(pad_cell,$port) 0] layer x0 y0 x1 y1
            port_label $port $layer $x0 $y0 $x1 $y1
        }
    }
}

::pad_cell4_layout::draw
namespace delete ::pad_cell4_layout
write_cell pad_cell4
