# symbols of the project and xschem's own devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
set undo_type memory
set top_subckt 1
