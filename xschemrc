# project symbol path: stock devices and own cells
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH /usr/local/share/xschem/xschem_library
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set netlist_type spice
set spiceprefix 1
