# Nudrel bitline precharge + equaliser, sky130 thick-oxide (g5v0d10v5) pfets, painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/precharge.gds (and build/mag/precharge.mag); env NUDREL_OUT overrides build/.
#
# Devices (precharge.sch): MP1 bl-vcc W 2, MP2 blb-vcc W 2, MEQ bl-blb W 1, all L 0.5, gate pcb,
# body vcc. Width 2.11 um = one bitcell; bl / blb on met2 at the bitcell's x (0.535-0.795,
# 1.29-1.55), running the full cell height so the cell also sits in a data-line stack.
# One diffusion per device (a shared bl|vcc|blb strip would need 1.83 um + 0.3 um spacing to
# the next column > 2.11), stacked; one vertical gate poly (x 0.415-0.915) crosses all three:
#   y top  n-tap + vcc met1 rail, centred on the top edge
#          MP1  bl  | g | vcc        (vcc li runs up the right contact column to the tap)
#          MP2  blb | g | vcc
#          MEQ  bl  | g | blb
#   y 0    pcb: poly contact under the gate, met1 line across the full width (abuts)
# Left contacts go to their met2 track through a met1 pad; MEQ's blb contact likewise.
# nwell reaches past the box left/right (neighbour columns overlap the same well).


# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
# so that scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]
# p diffusion strip {c}{g}{c} from x0 (end regions 0.265, gate 0.5), width W along y from y0;
# contact columns with li over them; returns {left-contact-x right-contact-x ys span}
proc pstrip {x0 y0 W} {
    set x1 [expr {$x0 + 1.03}]
    r mvpdiff $x0 $y0 $x1 [expr {$y0 + $W}]
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set ys [g5 [expr {$y0 + ($W - $span) / 2.0}]]
    set cl [expr {$x0 + 0.04}]
    set cr [expr {$x1 - 0.21}]
    foreach cx [list $cl $cr] {
        for {set j 0} {$j < $nc} {incr j} {
            set yy [expr {$ys + $j * 0.34}]
            r mvpdc $cx $yy [expr {$cx + 0.17}] [expr {$yy + 0.17}]
        }
        r li $cx [expr {$ys - 0.08}] [expr {$cx + 0.17}] [expr {$ys + $span + 0.08}]
    }
    return [list $cl $cr $ys $span]
}
proc v1 {x y} { r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

if {[catch {
    drc off
    path search ""
    load precharge -force

    set W 2.11
    set XBL 0.665; set XBLB 1.42          ;# met2 track centres (bitcell bl / blb)
    set x0 0.15                           ;# diffusion left edge (as the bitcell)
    set gx1 [expr {$x0 + 0.265}]; set gx2 [expr {$gx1 + 0.5}]

    # ------------------------------------------------ y plan
    set ypc 0.335                         ;# pcb poly contact / met1 line centre
    set eq0 0.75;  set eq1 [expr {$eq0 + 1}]
    set m20 [expr {$eq1 + 0.35}]; set m21 [expr {$m20 + 2}]
    set m10 [expr {$m21 + 0.35}]; set m11 [expr {$m10 + 2}]
    set H [expr {$m11 + 0.6}]            ;# n-tap rail centre = top edge

    # ------------------------------------------------ devices
    lassign [pstrip $x0 $eq0 1] eql eqr eqys eqsp
    lassign [pstrip $x0 $m20 2] m2l m2r m2ys m2sp
    lassign [pstrip $x0 $m10 2] m1l m1r m1ys m1sp
    # gate: one poly column through all three strips, down to the pcb contact
    r poly $gx1 [expr {$ypc - 0.135}] $gx2 [expr {$m11 + 0.13}]
    set xpc [expr {($gx1 + $gx2) / 2.0}]
    r pc [expr {$xpc - 0.085}] [expr {$ypc - 0.085}] [expr {$xpc + 0.085}] [expr {$ypc + 0.085}]
    r li [expr {$xpc - 0.17}] [expr {$ypc - 0.085}] [expr {$xpc + 0.17}] [expr {$ypc + 0.085}]
    mc $xpc $ypc
    r metal1 0 [expr {$ypc - 0.145}] $W [expr {$ypc + 0.145}]

    # ------------------------------------------------ vcc: right contacts of MP2, MP1 -> tap
    # one li sheet from MP2's contacts to the rail, 0.93 um wide (the right half of the cell
    # holds no other li): a single 0.17 um li column put MP2 ~500 ohm from the slice's vcc pin
    # in the R+C extraction (li is 12.8 ohm/sq; the bl / blb met1 pads cross it, so no met1)
    r li $m2r [expr {$m2ys - 0.08}] 1.9 $H
    r mvnsd 0.33 [expr {$H - 0.085}] 1.78 [expr {$H + 0.085}]
    r li 0.33 [expr {$H - 0.085}] 1.78 [expr {$H + 0.085}]
    foreach x {0.5 0.97 1.44} {
        r mvnsc $x [expr {$H - 0.085}] [expr {$x + 0.17}] [expr {$H + 0.085}]
        r mcon $x [expr {$H - 0.085}] [expr {$x + 0.17}] [expr {$H + 0.085}]
    }
    r metal1 0 [expr {$H - 0.16}] $W [expr {$H + 0.16}]

    # ------------------------------------------------ bl / blb to their met2 tracks
    # MEQ bl (left), low in the strip
    set y [expr {$eq0 + 0.3}]
    mc [expr {$eql + 0.085}] $y; r metal1 [expr {$eql - 0.06}] [expr {$y - 0.13}] [expr {$XBL + 0.16}] [expr {$y + 0.13}]; v1 $XBL $y
    # MEQ blb (right), high in the strip
    set y [expr {$eq1 - 0.3}]
    mc [expr {$eqr + 0.085}] $y; r metal1 [expr {$eqr - 0.06}] [expr {$y - 0.13}] [expr {$XBLB + 0.16}] [expr {$y + 0.13}]; v1 $XBLB $y
    # MP2 blb (left)
    set y [expr {$m20 + 1.0}]
    mc [expr {$m2l + 0.085}] $y; r metal1 [expr {$m2l - 0.06}] [expr {$y - 0.13}] [expr {$XBLB + 0.16}] [expr {$y + 0.13}]; v1 $XBLB $y
    # MP1 bl (left)
    set y [expr {$m10 + 1.0}]
    mc [expr {$m1l + 0.085}] $y; r metal1 [expr {$m1l - 0.06}] [expr {$y - 0.13}] [expr {$XBL + 0.16}] [expr {$y + 0.13}]; v1 $XBL $y
    # met2 tracks, full height
    r metal2 [expr {$XBL - 0.13}] 0 [expr {$XBL + 0.13}] $H
    r metal2 [expr {$XBLB - 0.13}] 0 [expr {$XBLB + 0.13}] $H

    # ------------------------------------------------ nwell
    r nwell -0.19 [expr {$eq0 - 0.4}] 2.30 [expr {$H + 0.42}]

    # ------------------------------------------------ pins, schematic order bl blb pcb vcc
    pin bl metal2 [expr {$XBL - 0.13}] 0 [expr {$XBL + 0.13}] 0.2 1 signal
    pin blb metal2 [expr {$XBLB - 0.13}] 0 [expr {$XBLB + 0.13}] 0.2 2 signal
    pin pcb metal1 0 [expr {$ypc - 0.145}] 0.3 [expr {$ypc + 0.145}] 3 signal
    pin vcc metal1 0 [expr {$H - 0.16}] 0.3 [expr {$H + 0.16}] 4 power

    finish_cell precharge $W $H PRE
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/precharge.gds"
quit -noprompt
