# xschem setup for the Nouqad symbol and its test schematic

# Set the library path rather than append to it, so that a run sees only the symbols next to
# this file and the devices library that ships with xschem.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
