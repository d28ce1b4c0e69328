# xschem start-up for this folder: the kit's start-up file, then blocks/ so that slice.sch finds
# column/column.sym and detector/detector.sym (CACE netlists the slice from here with this file;
# nudrel/netlist.py passes the same path on its command line).
source $env(PDK_ROOT)/[expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] ..]]
