# xschem start-up file of the project: its own ASAP7 device symbols first, then xschem's stock library.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/../blocks
set netlist_type spice
set spiceprefix 1
