# Nudrel 2:1 column mux (write path), sky130 thick-oxide nfets (g5v0d10v5), painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/colmux.gds (and build/mag/colmux.mag); env NUDREL_OUT overrides build/.
#
# Devices (colmux.sch): MS0 bl0-dl, MS1 bl1-dl, MS0B blb0-dlb, MS1B blb1-dlb; W mux_w
# (blocks/design.toml, from $NUDREL_SIZES; the strips' height follows it), L 0.5,
# gates sel0 / sel1, body vss. Width 4.22 um = two bitcells (column-pair pitch).
# Two diffusion strips, one above the other, share two vertical gate columns (sel0 left, sel1 right):
#   y H    p-tap + vss met1 rail centred on the top edge: the same footprint as the bitcell's
#          bottom rail, so the array's row 0 sits directly on it (shared rail)
#          upper strip:  bl0  | sel0 | dl  | sel1 | bl1
#          lower strip:  blb0 | sel0 | dlb | sel1 | blb1
#   y 0    sel0 / sel1 poly contacts with met1 pads (pins)
# Met2 tracks at the bitcell x: bl0 0.665, blb0 1.42, bl1 2.775, blb1 3.53 come down from the top
# edge to their contacts; dl (0.665) and dlb (1.42) leave at the bottom edge (the data-line
# precharge and the write driver below have dl / dlb at the same x).


# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
# so that scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]
proc v1 {x y} { r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
# n strip c|g|c|g|c from x0, width W along y from y0; returns the three contact x (left edges)
proc nstrip {x0 y0 W} {
    set xs [list [expr {$x0 + 0.04}] [expr {$x0 + 0.265 + 0.5 + 0.065}] [expr {$x0 + 1.83 - 0.21}]]
    r mvndiff $x0 $y0 [expr {$x0 + 1.83}] [expr {$y0 + $W}]
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set ys [g5 [expr {$y0 + ($W - $span) / 2.0}]]
    foreach cx $xs {
        for {set j 0} {$j < $nc} {incr j} {
            set yy [expr {$ys + $j * 0.34}]
            r mvndc $cx $yy [expr {$cx + 0.17}] [expr {$yy + 0.17}]
        }
        r li $cx [expr {$ys - 0.08}] [expr {$cx + 0.17}] [expr {$ys + $span + 0.08}]
    }
    return $xs
}
# contact (left edge cx) -> met1 pad -> via1 on the met2 track at x, at height y
proc tomet2 {cx y x} {
    mc [expr {$cx + 0.085}] $y
    set a [expr {min($cx - 0.06, $x - 0.16)}]
    set b [expr {max($cx + 0.23, $x + 0.16)}]
    r metal1 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
    v1 $x $y
}

if {[catch {
    drc off
    path search ""
    load colmux -force
    load_sizes

    set W 4.22
    set XBL0 0.665; set XBLB0 1.42; set XBL1 2.775; set XBLB1 3.53
    set x0 1.3
    set g0a [expr {$x0 + 0.265}]; set g0b [expr {$g0a + 0.5}]
    set g1a [expr {$g0b + 0.3}];  set g1b [expr {$g1a + 0.5}]

    set ypc 0.35
    set lo0 0.85; set lo1 [expr {$lo0 + $mux_w}]
    set up0 [expr {$lo1 + 0.35}]; set up1 [expr {$up0 + $mux_w}]
    set H [expr {$up1 + 0.55}]

    lassign [nstrip $x0 $lo0 $mux_w] lL lM lR
    lassign [nstrip $x0 $up0 $mux_w] uL uM uR
    # the right contact's pad at mid-strip (2.0 at W 4)
    set ymid [g5 [expr {$mux_w / 2.0}]]
    # gates sel0 / sel1 through both strips, down to their poly contacts
    foreach {ga gb} [list $g0a $g0b $g1a $g1b] {
        r poly $ga [expr {$ypc - 0.135}] $gb [expr {$up1 + 0.13}]
        set xc [expr {($ga + $gb) / 2.0}]
        r pc [expr {$xc - 0.085}] [expr {$ypc - 0.085}] [expr {$xc + 0.085}] [expr {$ypc + 0.085}]
        r li [expr {$xc - 0.085}] [expr {$ypc - 0.175}] [expr {$xc + 0.085}] [expr {$ypc + 0.175}]
        mc $xc $ypc
        r metal1 [expr {$xc - 0.145}] [expr {$ypc - 0.175}] [expr {$xc + 0.145}] [expr {$ypc + 0.175}]
    }
    set xs0 [expr {($g0a + $g0b) / 2.0}]; set xs1 [expr {($g1a + $g1b) / 2.0}]

    # lower strip: blb0 | dlb | blb1
    tomet2 $lL [expr {$lo1 - 0.35}] $XBLB0
    tomet2 $lM [expr {$lo0 + 0.35}] $XBLB0
    tomet2 $lR [expr {$lo0 + $ymid}] $XBLB1
    # upper strip: bl0 | dl | bl1
    tomet2 $uL [expr {$up1 - 0.35}] $XBL0
    tomet2 $uM [expr {$up0 + 0.35}] $XBL0
    tomet2 $uR [expr {$up0 + $ymid}] $XBL1
    # met2: bitlines from the top edge down to their pads; data lines from the bottom edge up
    r metal2 [expr {$XBL0 - 0.13}] [expr {$up1 - 0.35 - 0.16}] [expr {$XBL0 + 0.13}] $H
    r metal2 [expr {$XBLB0 - 0.13}] [expr {$lo1 - 0.35 - 0.16}] [expr {$XBLB0 + 0.13}] $H
    r metal2 [expr {$XBL1 - 0.13}] [expr {$up0 + $ymid - 0.16}] [expr {$XBL1 + 0.13}] $H
    r metal2 [expr {$XBLB1 - 0.13}] [expr {$lo0 + $ymid - 0.16}] [expr {$XBLB1 + 0.13}] $H
    r metal2 [expr {$XBL0 - 0.13}] 0 [expr {$XBL0 + 0.13}] [expr {$up0 + 0.35 + 0.16}]
    r metal2 [expr {$XBLB0 - 0.13}] 0 [expr {$XBLB0 + 0.13}] [expr {$lo0 + 0.35 + 0.16}]

    # top rail: the bitcell's bottom-rail footprint, once per bitcell
    foreach dx {0 2.11} {
        r mvpsd [expr {$dx + 0.15}] [expr {$H - 0.085}] [expr {$dx + 1.96}] [expr {$H + 0.085}]
        r mvpsc [expr {$dx + 0.97}] [expr {$H - 0.085}] [expr {$dx + 1.14}] [expr {$H + 0.085}]
        r li [expr {$dx + 0.85}] [expr {$H - 0.085}] [expr {$dx + 1.26}] [expr {$H + 0.085}]
        r mcon [expr {$dx + 0.97}] [expr {$H - 0.085}] [expr {$dx + 1.14}] [expr {$H + 0.085}]
    }
    r metal1 0 [expr {$H - 0.16}] $W [expr {$H + 0.16}]

    # pins, schematic order: bl0 blb0 bl1 blb1 sel0 sel1 dl dlb vss
    pin bl0 metal2 [expr {$XBL0 - 0.13}] [expr {$H - 0.5}] [expr {$XBL0 + 0.13}] [expr {$H - 0.2}] 1 signal
    pin blb0 metal2 [expr {$XBLB0 - 0.13}] [expr {$H - 0.5}] [expr {$XBLB0 + 0.13}] [expr {$H - 0.2}] 2 signal
    pin bl1 metal2 [expr {$XBL1 - 0.13}] [expr {$H - 0.5}] [expr {$XBL1 + 0.13}] [expr {$H - 0.2}] 3 signal
    pin blb1 metal2 [expr {$XBLB1 - 0.13}] [expr {$H - 0.5}] [expr {$XBLB1 + 0.13}] [expr {$H - 0.2}] 4 signal
    pin sel0 metal1 [expr {$xs0 - 0.145}] [expr {$ypc - 0.175}] [expr {$xs0 + 0.145}] [expr {$ypc + 0.175}] 5 signal
    pin sel1 metal1 [expr {$xs1 - 0.145}] [expr {$ypc - 0.175}] [expr {$xs1 + 0.145}] [expr {$ypc + 0.175}] 6 signal
    pin dl metal2 [expr {$XBL0 - 0.13}] 0 [expr {$XBL0 + 0.13}] 0.3 7 signal
    pin dlb metal2 [expr {$XBLB0 - 0.13}] 0 [expr {$XBLB0 + 0.13}] 0.3 8 signal
    pin vss metal1 0 [expr {$H - 0.16}] 0.3 [expr {$H + 0.16}] 9 ground

    finish_cell colmux $W $H MUX
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/colmux.gds"
quit -noprompt
