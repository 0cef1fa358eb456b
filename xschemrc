# project cells first, then the stock device library (labels, pins, capacitors)
set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]/cells]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set spiceprefix 1
set netlist_type spice
