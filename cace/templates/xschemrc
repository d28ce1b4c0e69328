# Opening these CACE testbenches in xschem without CACE (cd cace/templates; xschem tb_*.sch):
# the kit's start-up file, then our block folders so that detector.sym and slice.sym resolve.
# CACE itself does not read this file: it netlists each template with the kit's xschemrc from
# its run folder, where it puts a primitive copy of the DUT symbol (the DUT netlist is included).
source $env(PDK_ROOT)/[expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]/libs.tech/xschem/xschemrc
set nudrel_blocks [file normalize [file join [file dirname [info script]] .. .. blocks]]
append XSCHEM_LIBRARY_PATH :$nudrel_blocks/detector :$nudrel_blocks/slice :$nudrel_blocks
