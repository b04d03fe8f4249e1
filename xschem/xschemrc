# budpadguard cells on the IHP SG13G2 symbols

# The kit's own xschemrc picks its kit from $PDK, which can name another kit on a shared
# machine, so the library path is set here instead of sourcing it.
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  set PDK_ROOT $env(PDK_ROOT)
} else {
  set PDK_ROOT /opt/pdk
}
set PDK ihp-sg13g2

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${PDK_ROOT}/${PDK}/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# every cell netlists as a .subckt with the port order of its own symbol
set top_is_subckt 1
set netlist_dir [file normalize [file dirname [file normalize [info script]]]/../build/xschem]
