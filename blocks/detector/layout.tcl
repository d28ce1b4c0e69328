# Nudrel supply detector, trimmed poly pull-down (nudrel/netlist/schematics.py `detector`),
# sky130 thick-oxide (g5v0d10v5) devices and res_xhigh_po_0p35 resistors, painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
#         (through nudrel.physical, which sets NUDREL_SIZES to the size table as Tcl)
# Output: build/gds/detector.gds (and build/mag/detector.mag); env NUDREL_OUT overrides build/.
#
# Same 35 devices as detector.sch (28 FETs, every one one finger, CY/CZ included; 7 resistors).
# Width 4.22 um (column pitch); every drawn shape lies inside 0 <= x <= 4.22 (Magic's GDS adds
# hvi/hvntm/nwell overhangs past it).  Sizes from blocks/design.toml: D1 (det_d1_w/l), IP1
# (det_ip1_w/l), IN1 (det_in1_w/l), I2N L det_i2n_l, switch W det_sw_w, resistor lengths
# det_r_base and det_r_step * 2^i + det_r_comp (i = 0 .. trim_bits-1); the height follows them.
# Figures below: the sizes of 3c32872 (D1 0.5/2, IP1 0.5/2, IN1 0.5/0.65, I2N L 2, base 11.75,
# step 0.4 + 0.30, switch W 1): H = 54.34 um, resistor section 0 .. 32.31 (R1), R2 37.19,
# R3 43.46, R4 50.83.  Fixed sizes (schematics.py `detector`): IAP/IAN 0.42/0.5, TN1/TP1
# 0.42/0.5, TN2/TP2 0.42/1, I2P 0.42/0.5, I3P 0.42/0.5, I3N 1.68/0.5, I4P 1.68/0.5, I4N
# 0.84/0.5, CY (pfet) / CZ (nfet) 1/1, MP1 1/0.5, M1/M3 0.84 (p) / 0.42 (n).
#
# Floor plan, bottom (y = 0) to top; met1 rails centred on their y with a tap strip:
#   vss rail R0 (p-tap)                                y = 0
#   resistor section (psub), y 0.6 .. 31.71:
#     column V (x 0.105-0.455), placed first, bottom-up: the bottom r4 head, R3, r3, R2, r2, R1,
#       r1, R0, r0, RB, vss head (the taller column: it sets the section's height)
#     switch column (x 1.475-2.505): nfet W det_sw_w / 0.5, channel along x, gate contact above
#       the switch with a met1 pad = the trim<i> pin; its two terminals' met1 cross it 0.14
#       apart (W >= 0.94).  MS0..MS3 (column V) each beside the lower head of its resistor:
#       lower terminal to that head by met1 (li would cross the tap column), upper terminal by
#       met1 up the left gap (x 0.62-0.82) to the upper head.  MS4, MS5 (column N) each beside
#       the upper head of its resistor (r5, n2): li to that head, met1 down the right gap (x
#       2.95-3.15) to the lower head (r4, r5); r5 carries only MS5's 14 um
#     column N (x 3.45-3.80), placed top-down so that its n2 head ends level with column V's vss
#       head, right under R1 (about 2.7 um of n2 li up to IN1): its foot (y 0.6-5.75 at these
#       sizes) holds the fold's met1 climbing to the r4 head and a p-tap strip (the p+ implant
#       continuous from R0 to the head at the right edge, for a side-by-side neighbour); then
#       r4 head, R4, r5 head, R5, n2 head (a met1 strip on its upper half: see n2 below)
#     the two r4 heads are joined by met1 under the switches and up column N's foot; p-tap column
#     x 0.935-1.105 (LU.2 for the switches) between column V and the switches, li to both rails
#     Resistor = xpres (uhrpoly) body of length L - 0.16 between xpc heads >= 2.16 long (Magic
#     extracts sky130_fd_pr__res_xhigh_po_0p35 with l = body + 0.16); heads are stretched where a
#     switch needs room (the switch slots of both columns share one x range, 1 + W apart).
#     Magic's drc(full) holds uhrpoly to a 0.35 um minimum in both directions, so the shortest
#     segment needs L >= 0.51 um (the kit's own generator fails it at L = 0.5 as well).
#   vss rail R1 (p-tap), its tap and li broken at x 2.975-3.79 where the n2 li crosses it
#   zone A, the fast path (o1, o1b, x on li and poly; no metal over them):
#     below NA: IN1's n2 contact (li up from the n2 head) and TN1's vconb contact (met1 from the
#       vconb track on the left edge)
#     N row NA (x 1.015-3.82; its right end fixed, IN1's L moves its left end): x | TN1 vconb |
#       o1b | IAN o1 | vss | IN1 n2 | o1, IN1 at det_in1_w (its extra diffusion below the row),
#       the others 0.42
#     gap A (0.7): IA's two gates one poly, its o1 contact in the middle; o1 = one li strap from
#       IN1's drain up to IP1's drain with a branch to that contact (about 2.4 um of li); o1b and x li
#       straps across; IN1's gate joined to IP1's by a 0.15 um poly stub right of PA
#     P row PA (x 1.015-2.845): x | TP1 vcon | o1b | IAP o1 | vcc, TP1's vcon contact above it
#       (as far right as IA's gate allows, li over to the vcon via at x 1.8);
#       IP1 vertical at the right (x 3.295-3.795; o1 at the gap, under the o1 strap, n2 L
#       det_ip1_l, vcc at the top, joined to PA's);
#       n2's metal (D1 -> the n2 head) passes right of IP1 and the o1 strap (met1 x 3.86-4.0)
#   vcc rail R2
#   zone B, the latch: I2 vertical in the left column (x 0.4-0.82), I2P (vcc | x | y) below gap B,
#     I2N (y | x L det_i2n_l | vss) above it, the two gates one poly column with x's contact below
#     PB; rows PB / NB (x 1.12-3.475): x | TP2 vconb / TN2 vcon (L 1) | z | I3 y | vcc / vss, I3N
#     at W 1.68 (its extra diffusion above NB); CY on I3's gate below PB
#     x comes up from PA's x contact on li (one 0.17 column, x 1.055) into PB's x contact (x 1.16)
#     and the I2 contact and crosses gap
#     B to NB; z li strap across gap B; y from I2's drains (gap B) round the left edge to I3's
#     contact above NB; TP2's vconb contact low in gap B, TN2's vcon contact above NB
#   vss rail R3
#   zone C: CZ (nfet on I4N's gate), I4N (W 0.84) | gap C: the z contact of the I4 / CZ gates,
#     the detout strap | I4P (W 1.68) and the D1/MP1 island (D1 x 2.98-3.48 at W 0.5, widened
#     to the left to MP1's W 1, x 2.48-3.48, from 0.25 below MP1's gate: n2 drain at the
#     bottom (mcon onto n2's metal), D1's gate on a poly stub to a contact below the drain's li,
#     a (0.35), MP1 vcond, vcc
#     at the top; MP1's vcond contact on its right, li down from the buffers)
#   vcc rail R4
#   zone D: the vcon buffers, P row on R4 / N row on R5: vconb | M1 vcon | supply | M3 vconb |
#     vcond; the vcon pin on M1's contact in gap D, detout's pad above them
#   vss rail R5                                        y = H (top edge)
# Met2 tracks: vconb 0.23 (buffers -> TN1) and 2.2 (-> TP2); vcon 1.8 (buffers -> TN2 -> TP1);
#   z 2.9 (gap B -> gap C); detout 1.05 (gap C -> its pad at 2.62 above the buffers); vcc 3.3
#   (R2 -> R3 + 0.92) then 4.02 (-> R4 -> the vcon pin's level, out to 3.355: the slice lands
#   its via2 at 3.5 there, level with the vcon pin); vss 4.02 (R0 -> R3), 0.64 (R3 -> R5) and
#   a pad at 3.95 on R5 for the slice's met2 bridge to the driver; the vcc / vss tracks beside
#   n2's metal at their minimum width (x 3.17-3.31, 4.01-4.15) outside their via pads.  Above
#   the vcon and detout pins (where the slice's met3 straps run at 3.5 and 2.62) lies only
#   zone D.
# n2 (the chain current, about 5-10 uA, from D1's drain to the n2 head of the string) in metal,
#   under 100 Ohm in the R+C extraction (it was 5.3 kOhm of poly, which moved the trip by some
#   40 mV against the schematic): D1's drain contact -> met1 -> a met1 track at x 3.57-3.75 down
#   zones C and B (right of the rows; z, vcc, vss met2 beside it) -> met2 hops across R3 and R2
#   -> met1 jog right to a met1 column x 3.86-4.0 across zone A (clear of o1) -> li 0.35 wide
#   across R1 -> the n2 head (a met1 strip on its upper half).  The gates tap it on short stubs: IN1 (li from the head
#   across R1), IP1 (poly from IN1's gate), D1 (poly to a contact on its drain's li).
# Pins: vcc vss (met1 rails), vcon detout (met2), trim0..5 (met1 pads on the switch gates).

# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
# so that scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]
# vertical island: channel along y, width W along x
proc visl {kind x0 y0 W items} {
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set dc   [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    set res [_segs $items $y0]
    r $diff $x0 $y0 [expr {$x0 + $W}] [lindex [lindex $res end] 2]
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set xs [g5 [expr {$x0 + ($W - $span) / 2.0}]]
    for {set i 0} {$i < [llength $res]} {incr i} {
        if {[lindex [lindex $res $i] 0] ne "c"} continue
        set cy [g5 [_cpos $res $i]]
        for {set j 0} {$j < $nc} {incr j} {
            set xx [expr {$xs + $j * 0.34}]
            r $dc $xx $cy [expr {$xx + 0.17}] [expr {$cy + 0.17}]
        }
        r li [expr {$xs - 0.08}] $cy [expr {$xs + $span + 0.08}] [expr {$cy + 0.17}]
    }
    return $res
}
# gate poly of a horizontal island item over y1..y2
proc hgate {res i y1 y2} { lassign [lindex $res $i] k a b; r poly $a $y1 $b $y2 }
proc v1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc m1h {x1 x2 y} { r metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc m2v {x y1 y2} { r metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}] }
# rail centred on y: tap + li + tap contacts/mcons in segments {x1 x2 ...} (a signal crosses the
# rail in li or poly through a break), met1 across the full width
proc rails {kind y segs W} {
    if {$kind eq "p"} { set tap mvpsd; set tc mvpsc } else { set tap mvnsd; set tc mvnsc }
    foreach {tx1 tx2} $segs {
        r $tap $tx1 [expr {$y - 0.085}] $tx2 [expr {$y + 0.085}]
        r li $tx1 [expr {$y - 0.085}] $tx2 [expr {$y + 0.085}]
        for {set x [expr {$tx1 + 0.2}]} {$x + 0.17 <= $tx2 - 0.12 + 1e-6} {set x [expr {$x + 0.5}]} {
            r $tc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
            r mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        }
    }
    r metal1 0 [expr {$y - 0.16}] $W [expr {$y + 0.16}]
}
# island items: centre of item i, its contact's left edge, its extent {a b}
proc cmid {res i} { lassign [lindex $res $i] k a b; return [g5 [expr {($a + $b) / 2.0}]] }
proc cx {res i} { return [g5 [_cpos $res $i]] }
proc seg {res i} { return [lrange [lindex $res $i] 1 2] }
# resistor head (xpc, 0.35 wide) x0..x0+0.35, y0..y0+h, with an mcon strip and a met1 strip
proc rhead {x0 y0 h} {
    r xpc $x0 $y0 [expr {$x0 + 0.35}] [expr {$y0 + $h}]
    r mcon [expr {$x0 + 0.09}] [expr {$y0 + 0.1}] [expr {$x0 + 0.26}] [expr {$y0 + $h - 0.1}]
    r metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.04}] [expr {$x0 + 0.30}] [expr {$y0 + $h - 0.04}]
}

if {[catch {
    begin_cell detector
    # det_d1_w det_d1_l det_ip1_w det_ip1_l det_in1_w det_in1_l det_i2n_l det_r_base det_r_step det_r_comp det_sw_w
    # trim_bits from blocks/design.toml
    load_sizes
    if {$trim_bits < 3} { error "layout assumes at least 3 trim bits (got $trim_bits)" }

    set W 4.22

    # ================================================================ resistor section
    # x plan (um): column V 0.105-0.455 | p-tap column 0.935-1.105 (li to both rails) | gap met1
    # 0.62-0.82 | switch diff 1.475-2.505 (gate 1.74-2.24) | gap met1 2.95-3.15 | column N
    # 3.45-3.80.  Clearances: resistor to MV N+ device 0.845 from the poly edge (Magic's rpm
    # checks), to the p-tap 0.48; p-tap to the switch diffusion 0.37.  A mirrored neighbour's
    # column V lies 0.21 away (poly.2 for precision resistors); column N's urpm (0.46 past the
    # poly) reaches past x = 4.22 so that it merges with a mirrored neighbour's.
    set XV 0.105; set XN 3.45
    set XS 1.475
    set XT1 0.935; set XT2 1.105
    set SW $det_sw_w
    # a switch carries its two terminals' met1 (0.32 each, 0.14 apart) across its width
    if {$SW < 0.94 - 1e-6} { error "switch W $SW below 0.94: its two met1 terminals do not fit across it" }
    set PS [expr {$SW + 1.0}]           ;# switch slot pitch (diff + gate contact + spacing)
    set hb0 0.6                         ;# bottom heads start (0.48 + from the R0 rail tap)
    # resistor list per column, bottom -> top: {name L switch-bit}; bit -1 = no switch
    set nb $trim_bits
    set colN {}
    foreach i [list [expr {$nb - 2}] [expr {$nb - 1}]] {
        lappend colN [list R$i [expr {$det_r_step * pow(2, $i) + $det_r_comp}] $i]
    }
    set colV {}
    for {set i [expr {$nb - 3}]} {$i >= 0} {incr i -1} {
        lappend colV [list R$i [expr {$det_r_step * pow(2, $i) + $det_r_comp}] $i]
    }
    lappend colV [list RB $det_r_base -1]
    # place: column V bottom-up, each switch beside the lower head of its segment; then column N
    # top-down from column V's top, each switch beside the upper head of its segment (li to that
    # head, met1 down to the lower one), the MSB's beside the n2 head.  Both columns' switches
    # share the switch x range: a slot keeps PS from every other.
    set smin [expr {$hb0 + 0.6}]
    set msb [expr {$nb - 1}]
    set slots {}
    set sw {}
    # the nearest free slot at or above s (up) or at or below it (down)
    proc _free {s slots PS {dir 1}} {
        set moved 1
        while {$moved} {
            set moved 0
            foreach t $slots {
                if {abs($s - $t) < $PS - 1e-6} { set s [expr {$t + $dir * $PS}]; set moved 1 }
            }
        }
        return $s
    }
    set y $hb0
    set heads(V) {}
    foreach seg $colV {
        lassign $seg name L bit
        set h 2.16
        if {$bit >= 0} {
            set s [_free [g5 [expr {max($y + 0.05, $smin)}]] $slots $PS]
            lappend slots $s
            set h [g5 [expr {max(2.16, $s + 0.75 - $y)}]]
            lappend sw [list $bit V $s $name lower]
        }
        lappend heads(V) [list $y $h]
        # body = L - 0.16 (Magic extracts l = body + 0.16, the kit generator's convention)
        set body [g5 [expr {$L - 0.16}]]
        set res($name) [list V [g5 [expr {$y + $h}]] $body]
        set y [g5 [expr {$y + $h + $body}]]
    }
    lappend heads(V) [list $y 2.16]
    set top(V) [expr {$y + 2.16}]
    # column N: its top (n2) head level with column V's (right under R1, so that the n2 li up to
    # IN1 stays short), or higher if column N is the taller; its bottom (r<msb-1>) head meets
    # the fold's met1, which climbs the empty foot of the column to it
    set topN [g5 [expr {$hb0 + 2.16 * ([llength $colN] + 1)}]]
    foreach seg $colN { set topN [g5 [expr {$topN + [lindex $seg 1] - 0.16}]] }
    set topN [expr {max($topN, $top(V))}]
    set slotsV $slots
    set swV $sw
    for {set pass 0} {$pass < 4} {incr pass} {
        set slots $slotsV
        set sw $swV
        set heads(N) [list [list [g5 [expr {$topN - 2.16}]] 2.16]]
        set y [g5 [expr {$topN - 2.16}]]
        for {set k [expr {[llength $colN] - 1}]} {$k >= 0} {incr k -1} {
            lassign [lindex $colN $k] name L bit
            set body [g5 [expr {$L - 0.16}]]
            set res($name) [list N [g5 [expr {$y - $body}]] $body]
            set ht [g5 [expr {$y - $body}]]
            set hb [g5 [expr {$ht - 2.16}]]
            # the head below this body is the upper head of the segment below it
            if {$k > 0} {
                lassign [lindex $colN [expr {$k - 1}]] nb_ Lb bb
                if {$bb >= 0 && $bb != $msb} {
                    set s [_free [g5 [expr {$ht - $SW - 0.2}]] $slots $PS -1]
                    lappend slots $s
                    set hb [g5 [expr {min($hb, $s - 0.05)}]]
                    lappend sw [list $bb N $s $nb_ upper]
                }
            }
            set heads(N) [linsert $heads(N) 0 [list $hb [g5 [expr {$ht - $hb}]]]]
            set y $hb
        }
        if {$y >= $hb0 - 1e-6} break
        set topN [g5 [expr {$topN + $hb0 - $y}]]
    }
    if {$y < $hb0 - 1e-6} { error "column N does not fit above the bottom rail" }
    set top(N) $topN
    foreach t $slots { if {$t < $smin - 1e-6} { error "switch slot at $t runs into the bottom rail" } }
    set R1 [expr {ceil((max($top(V), $top(N)) + 0.6) * 100 - 1e-6) / 100.0}]
    foreach t $slots { if {$t + $SW + 0.625 + 0.4 > $R1} { error "switch slot at $t runs into the rail at $R1" } }
    set s [g5 [expr {$R1 - $SW - 1.03}]]
    if {[_free $s $slots $PS] != $s} { error "MSB switch slot at $s overlaps another" }
    if {$s + $SW - 0.55 < $top(N) - 2.16} { error "MSB switch below the n2 head" }
    lappend slots $s
    lappend sw [list $msb N $s R$msb top]

    # paint: heads, bodies
    foreach c {V N} {
        set x0 [expr {$c eq "V" ? $XV : $XN}]
        foreach hd $heads($c) {
            lassign $hd hb h
            # the n2 head: its met1 strip on the upper half only (the chain current leaves it
            # by li across R1; the strip halves the head's li resistance at less capacitance)
            if {$c eq "N" && abs($hb + $h - $top(N)) < 1e-6} {
                r xpc $x0 $hb [expr {$x0 + 0.35}] [expr {$hb + $h}]
                r mcon [expr {$x0 + 0.09}] [expr {$hb + $h - 1.1}] [expr {$x0 + 0.26}] [expr {$hb + $h - 0.1}]
                r metal1 [expr {$x0 + 0.05}] [expr {$hb + $h - 1.14}] [expr {$x0 + 0.30}] [expr {$hb + $h - 0.04}]
                continue
            }
            rhead $x0 $hb $h
        }
    }
    foreach name [array names res] {
        lassign $res($name) c yb body
        set x0 [expr {$c eq "V" ? $XV : $XN}]
        r xpres $x0 $yb [expr {$x0 + 0.35}] [expr {$yb + $body}]
    }
    # fold: the two bottom (r<trim_bits-2>) heads joined by met1 under the switch column
    m1h [expr {$XV + 0.05}] [expr {$XN + 0.30}] [expr {$hb0 + 0.25}]
    set hN [lindex [lindex $heads(N) 0] 0]
    if {$hN > $hb0 + 1e-6} {
        # column N starts higher: the fold's met1 climbs its empty foot to the head, and a p-tap
        # strip in the foot (from R0's tap to 0.48 below the head; its right side 0.48 from a
        # side-by-side neighbour's column V) keeps the p+ implant continuous from R0 to the
        # head near the right edge, where the slice carries it to the edge
        r metal1 [expr {$XN + 0.05}] [expr {$hb0 + 0.09}] [expr {$XN + 0.30}] [expr {$hN + 0.5}]
        if {$hN - 0.48 > 0.6} { r mvpsd $XN 0 [expr {$W + $XV - 0.48}] [expr {$hN - 0.48}] }
    }
    # column V top head (vss) onto the R1 rail tap li
    r li $XV $top(V) [expr {$XV + 0.35}] $R1
    # p-tap column (LU.2 for the switches): tap + li from rail to rail
    r mvpsd $XT1 0.085 $XT2 [expr {$R1 - 0.085}]
    r li $XT1 0 $XT2 $R1
    for {set y 0.4} {$y + 0.17 <= $R1 - 0.4} {set y [expr {$y + 0.6}]} {
        r mvpsc $XT1 $y $XT2 [expr {$y + 0.17}]
    }
    # switches: lower terminal = the head the switch sits beside, upper = the head above the body
    set trimpad {}
    set xg [expr {$XS + 0.265 + 0.25}]
    set xcl [expr {$XS + 0.125}]
    set xcr [expr {$XS + 1.03 - 0.125}]
    foreach s_ $sw {
        lassign $s_ bit c s name where
        set rs [island n $XS $s $SW [list {c a} [list g trim$bit] {c b}]]
        hgate $rs 1 [expr {$s - 0.13}] [expr {$s + $SW + 0.45 + 0.165}]
        set yg [expr {$s + $SW + 0.45}]
        pcon $xg $yg v
        r metal1 [expr {$xg - 0.145}] [expr {$yg - 0.145}] [expr {$xg + 0.145}] [expr {$yg + 0.145}]
        dict set trimpad $bit $yg
        set yl [expr {$s + 0.24}]
        set ym [expr {$s + $SW - 0.24}]
        lassign $res($name) cc yb body
        if {$where ne "lower"} {
            # beside the upper head (n2 for the MSB): right contact -> li -> that head; left
            # contact -> met1 -> right gap -> down to the head below the segment
            r li [expr {$xcr - 0.085}] [expr {$s + $SW - 0.55}] $XN [expr {$s + $SW - 0.2}]
            # (0.3 into that head: clear of the met1 of a switch beside its top, 0.2 below it)
            set yD [expr {$yb - 0.3}]
            mc $xcl $yl ; m1h [expr {$xcl - 0.115}] 3.15 $yl
            r metal1 2.95 [expr {$yD - 0.16}] 3.15 [expr {$yl + 0.16}]
            m1h 2.95 [expr {$XN + 0.30}] $yD
            continue
        }
        # column V, beside the lower head
        set yu [expr {$yb + $body}]
        set hu ""
        foreach hd $heads($c) { if {abs([lindex $hd 0] - $yu) < 1e-6} { set hu [lindex $hd 1] } }
        if {$hu eq ""} { error "no head above $name" }
        set yU [expr {min(max($ym, $yu + 0.25), $yu + $hu - 0.25)}]
        # lower: left contact -> met1 -> column V head (over the tap column li)
        mc $xcl $yl ; m1h [expr {$XV + 0.05}] [expr {$xcl + 0.115}] $yl
        # upper: right contact -> met1 -> left gap -> head above
        mc $xcr $ym ; m1h 0.62 [expr {$xcr + 0.115}] $ym
        r metal1 0.62 [expr {min($ym, $yU) - 0.16}] 0.82 [expr {max($ym, $yU) + 0.16}]
        m1h [expr {$XV + 0.05}] 0.82 $yU
    }
    # ================================================================ logic
    # ---------------------------------------------------------------- zone A: the fast path
    # N row NA (x .. 3.82): x | TN1 vconb | o1b | IAN o1 | vss | IN1 n2 | o1 ; gap A ; P row PA:
    # x | TP1 vcon | o1b | IAP o1 | vcc, the gates of IA one poly with its o1 contact in the gap;
    # IP1 vertical right of PA, its o1 drain at the gap: o1 is one li strap from IN1's drain to
    # IP1's drain with a branch to the IA contact, o1b and x are li straps across the gap
    if {$det_in1_w < 0.42 || $det_ip1_w > 0.5} { error "IN1 W $det_in1_w / IP1 W $det_ip1_w outside the row plan (0.42 .. 0.5)" }
    set xl [g5 [expr {3.82 - (2.155 + $det_in1_l)}]]
    if {$xl < 1.0} { error "IN1 (L $det_in1_l) too long for the fast row" }
    set ypc [expr {$R1 + 0.475}]                 ;# IN1 (n2) and TN1 (vconb) contacts below NA
    set nT [expr {$ypc + 0.085 + 0.19 + $det_in1_w}]
    set nB [expr {$nT - 0.42}]
    set gm [expr {$nT + 0.35}]                   ;# gap A middle: IA's o1 contact
    set pA [expr {$nT + 0.7}]
    set na [island n $xl $nB 0.42 [list {c x} {g vconb} {c o1b} {g o1} {c vss 0.325} [list g n2 $det_in1_l] {c o1}]]
    set xin1s [lindex [lindex $na 5] 1]
    r mvndiff [expr {$xin1s - 0.25}] [expr {$nT - $det_in1_w}] 3.82 $nB   ;# IN1's wider W
    set pa [island p $xl $pA 0.42 {{c x} {g vcon} {c o1b} {g o1} {c vcc}}]
    set pae [lindex [lindex $pa end] 2]
    # IP1 at the right edge, its o1 contact under the o1 strap (x 3.57-3.74, over IN1's o1)
    set xpi [g5 [expr {3.795 - $det_ip1_w}]]
    if {$xpi < $pae + 0.3 - 1e-6} { error "IP1 (W $det_ip1_w) does not fit right of PA" }
    set ip1 [visl p $xpi $pA $det_ip1_w [list {c o1} [list g n2 $det_ip1_l] {c vcc}]]
    set ip1t [expr {$pA + 0.53 + $det_ip1_l}]
    set R2 [expr {$ip1t + 0.4}]
    # gates
    lassign [seg $na 1] a b ; r poly $a [expr {$ypc - 0.165}] $b [expr {$nT + 0.13}]           ;# TN1
    set xtg [cmid $na 1]
    lassign [seg $na 3] a b ; r poly $a [expr {$nB - 0.13}] $b [expr {$pA + 0.55}]             ;# IA
    set xia0 $a
    set xia [cmid $na 3]
    lassign [seg $na 5] a b ; r poly $a [expr {$ypc - 0.165}] $b [expr {$nT + 0.13}]           ;# IN1
    set xin1 [cmid $na 5]
    set c2 [expr {$xpi - 0.075}]; set c1 [expr {$c2 - 0.15}]                                   ;# IP1's n2 stub
    r poly $c1 $nT $c2 [expr {$pA + 0.265 + 0.15}]
    r poly [expr {$xpi - 0.13}] [expr {$pA + 0.265}] [expr {$xpi + $det_ip1_w + 0.13}] [expr {$pA + 0.265 + $det_ip1_l}]  ;# IP1
    lassign [seg $pa 1] a b ; r poly $a [expr {$pA - 0.13}] $b [expr {$pA + 0.42 + 0.5}]      ;# TP1
    pcon $xin1 $ypc v 0                        ;# n2
    pcon $xtg $ypc v                           ;# vconb
    pcon $xia $gm v 0                          ;# o1
    set ytp1 [expr {$pA + 0.42 + 0.32}]
    # TP1's vcon contact: as far right as IA's gate allows (poly 0.21), clear of the x strap
    set xtp1 [g5 [expr {$xia0 - 0.21 - 0.135}]]
    r poly [expr {$xtp1 - 0.135}] [expr {$ytp1 - 0.165}] [expr {$xtp1 + 0.135}] [expr {$ytp1 + 0.165}]
    pcon $xtp1 $ytp1 v 0                       ;# vcon
    set TVC 1.8                                ;# vcon met2 track (TP1, TN2): li over to its via
    r li [expr {min($xtp1, $TVC) - 0.085}] [expr {$ytp1 - 0.085}] [expr {max($xtp1, $TVC) + 0.085}] [expr {$ytp1 + 0.085}]
    mc $TVC $ytp1
    # li: x and o1b straps across the gap, o1 strap IN1 -> IP1 + branch to the IA contact
    set xx [cx $na 0]
    r li $xx [expr {$nB + 0.2}] [expr {$xx + 0.17}] [expr {$pA + 0.2}]
    set xo1b [cx $na 2]
    r li $xo1b [expr {$nB + 0.2}] [expr {$xo1b + 0.17}] [expr {$pA + 0.2}]
    r li 3.57 [expr {$nB + 0.2}] 3.74 [expr {$pA + 0.2}]                      ;# o1 strap
    r li [expr {$xia - 0.085}] [expr {$gm - 0.085}] 3.74 [expr {$gm + 0.085}]
    set xv [cx $na 4]
    r li $xv $R1 [expr {$xv + 0.17}] [expr {$nB + 0.2}]                                         ;# vss
    # n2: the top head of column N -> li up through a break in R1 -> IN1's gate contact
    r li [expr {$xin1 - 0.085}] [expr {$ypc - 0.175}] [expr {$XN + 0.17}] [expr {$ypc + 0.175}]
    r li $XN [expr {$top(N) - 1.0}] [expr {$XN + 0.17}] [expr {$ypc + 0.175}]   ;# n2 across R1
    # vcc: PA's end contact -> IP1's top contact and up to R2
    set xvc [cx $pa 4]
    r li $xvc [expr {$pA + 0.2}] [expr {$xvc + 0.17}] $R2
    r li $xvc [expr {$ip1t - 0.21}] [expr {$xpi + $det_ip1_w - 0.1}] [expr {$ip1t - 0.04}]
    # rails
    # R1's tap stops short of the n2 li and resumes right of it (its implant then meets the
    # n2 head's at the right edge, where a neighbour's R1 lies)
    rails p $R1 [list 0.15 [expr {$xin1 - 0.085 - 0.17}]] $W
    r mvpsd [expr {$XN + 0.34}] [expr {$R1 - 0.11}] 4.07 [expr {$R1 + 0.19}]
    rails p 0 {0.15 4.07} $W

    # ---------------------------------------------------------------- zone B: the latch
    # I2 vertical in the left column (x 0.4-0.82), its gates one poly column (x 0.895-1.045)
    # from I2P's gate across gap B to I2N's; rows at xb: x | TG2 L1 | z | I3 y | supply; CY
    # below PB on I3's gate; y from I2's drains (gap B) round the left edge to I3's contact
    # above NB; x enters from zone A on li into PB's x contact and onto I2P's gate contact
    set xb 1.12
    set yCY [expr {$R2 + 0.4}]
    set pBb [expr {$yCY + 1.0 + 0.47}]
    set pBt [expr {$pBb + 0.42}]
    set nBb [expr {$pBt + 0.9}]
    set rowB [list {c x} {g t 1.0} {c z 0.325} {g y} {c s}]
    set pb [island p $xb $pBb 0.42 $rowB]
    set nb [island n $xb $nBb 0.42 $rowB]
    set xbe [lindex [lindex $pb end] 2]
    set xn2 [g5 [expr {$xbe + 0.08}]]                       ;# D1's gate stub (x xn2 .. +0.15)
    lassign [seg $nb 3] a3 b3
    r mvndiff [expr {$a3 - 0.25}] [expr {$nBb + 0.42}] $xbe [expr {$nBb + 1.68}]   ;# I3N W 1.68
    # CY: pfet 1/1 on I3's gate, source/drain vcc
    set cyx [expr {$b3 - 1.0 - 0.265}]
    set cy [island p $cyx $yCY 1.0 {{c vcc} {g y 1.0} {c vcc}}]
    lassign [seg $cy 1] ca cb
    r poly $ca [expr {$yCY - 0.13}] $cb [expr {$yCY + 1.13}]
    r poly $a3 [expr {$yCY + 1.0}] $b3 [expr {$nBb + 1.68 + 0.19 + 0.085 + 0.165}]   ;# I3 gate
    set y3 [expr {$nBb + 1.68 + 0.19 + 0.085}]
    set xi3 [cmid $nb 3]
    pcon $xi3 $y3 v 0                                      ;# y -> I3
    # TG2: TP2 (vconb) contact low in gap B, TN2 (vcon) contact above NB
    lassign [seg $pb 1] a1 b1
    set ytp2 [expr {$pBt + 0.32}]
    set ytn2 [expr {$nBb + 0.42 + 0.28}]
    r poly $a1 [expr {$pBb - 0.13}] $b1 [expr {$ytp2 + 0.165}]
    r poly $a1 [expr {$nBb - 0.13}] $b1 [expr {$ytn2 + 0.165}]
    set TVB2 2.2                                            ;# vconb track (TP2)
    pcon $TVB2 $ytp2 v
    pcon $TVC $ytn2 v
    # I2: P below the gap (vcc | x | y), N above it (y | x L det_i2n_l | vss)
    set i2p [visl p 0.4 [expr {$pBt - 1.03}] 0.42 {{c vcc} {g x} {c y}}]
    set i2n [visl n 0.4 $nBb 0.42 [list {c y} [list g x $det_i2n_l] {c vss}]]
    set i2nt [expr {$nBb + 0.53 + $det_i2n_l}]
    r poly 0.27 [expr {$pBt - 0.765}] 0.95 [expr {$pBt - 0.265}]              ;# I2P gate
    r poly 0.27 [expr {$nBb + 0.265}] 0.95 [expr {$nBb + 0.265 + $det_i2n_l}] ;# I2N gate
    r poly 0.895 [expr {$pBt - 0.765}] 1.045 [expr {$nBb + 0.5}]             ;# column
    # x contact for the I2 gates: right of I2P, below its gate and clear of TP2's gate end
    set yxp [expr {$pBt - 0.765 - 0.13}]
    r poly 0.895 [expr {$yxp - 0.165}] 1.275 [expr {$yxp + 0.165}]
    r poly 0.895 [expr {$yxp - 0.165}] 1.045 [expr {$pBt - 0.7}]
    pcon 1.14 $yxp v 0                                      ;# x -> I2 gates
    # li: x from zone A up into PB's x contact and across gap B; z and y straps across gap B
    set xbx [cx $pb 0]
    # one li column (x) wide when PB's x contact overlaps it enough, else as wide as both
    # (up to the top of that contact's li: no neck where the two overlap)
    if {abs($xbx - $xx) <= 0.105 + 1e-6} { set xs0 $xx; set xs1 [expr {$xx + 0.17}]; set yst [expr {$pBb + 0.375}] } else {
        set xs0 [expr {min($xbx, $xx)}]; set xs1 [expr {max($xbx, $xx) + 0.17}]; set yst [expr {$pBb + 0.2}]
    }
    if {$xs1 + 0.17 > $xtp1 - 0.085 + 1e-6} { error "x strap runs into TP1's contact" }
    r li $xs0 [expr {$pA + 0.2}] $xs1 $yst
    r li $xbx [expr {$pBb + 0.2}] [expr {$xbx + 0.17}] [expr {$nBb + 0.2}]
    set xz [cx $pb 2]
    r li $xz [expr {$pBb + 0.2}] [expr {$xz + 0.17}] [expr {$nBb + 0.2}]
    r li 0.525 [expr {$pBt - 0.21}] 0.695 [expr {$nBb + 0.21}]                 ;# y: I2P -> I2N
    r li 0.105 [expr {$pBt + 0.3}] 0.695 [expr {$pBt + 0.47}]
    r li 0.105 [expr {$pBt + 0.3}] 0.275 [expr {$y3 + 0.085}]
    r li 0.105 [expr {$y3 - 0.085}] [expr {$xi3 + 0.085}] [expr {$y3 + 0.085}]
    # supplies
    set xps [cx $pb 4]
    r li $xps $R2 [expr {$xps + 0.17}] [expr {$pBb + 0.2}]                     ;# PB vcc
    foreach i {0 2} { set c [cx $cy $i]; r li $c $R2 [expr {$c + 0.17}] [expr {$yCY + 0.2}] }
    r li 0.525 $R2 0.695 [expr {$pBt - 1.03 + 0.21}]                           ;# I2P vcc
    set R3 [g5 [expr {$i2nt + 0.55}]]
    r li $xps [expr {$nBb + 0.2}] [expr {$xps + 0.17}] $R3                     ;# NB vss
    r li 0.525 [expr {$i2nt - 0.21}] 0.695 $R3                                  ;# I2N vss
    rails n $R2 [list 0.33 [expr {$xs0 - 0.17}] [expr {$xs1 + 0.17}] [expr {$xn2 - 0.1}]] $W
    rails p $R3 [list 0.15 [expr {$xn2 - 0.1}]] $W
    r nwell 0 [expr {$nT + 0.35}] $W [expr {$pBt + 0.45}]

    # ---------------------------------------------------------------- zone C: I4, CZ, D1/MP1
    # N side: CZ (nfet 1/1 on I4N's gate, S/D vss) then I4N at gap C; P side: I4P (its gate one
    # poly with I4N's, z contact in gap C) and the D1/MP1 stack right of it, D1's gate on a
    # poly stub down to a contact below its drain (their li joined); n2's metal on the drain
    set x4 1.15
    set yCZ [expr {$R3 + 0.55}]
    set n4 [expr {$yCZ + 1.0 + 0.3}]
    set gCb [expr {$n4 + 0.84}]
    set gCt [expr {$gCb + 0.9}]
    set i4n [island n $x4 $n4 0.84 {{c detout} {g z} {c vss}}]
    set i4p [island p $x4 $gCt 1.68 {{c detout} {g z} {c vcc}}]
    lassign [seg $i4n 1] a b
    set x4g [cmid $i4n 1]
    set cz [island n [expr {$x4g - 0.765}] $yCZ 1.0 {{c vss} {g z 1.0} {c vss}}]
    lassign [seg $cz 1] ca cb
    r poly $ca [expr {$yCZ - 0.13}] $cb [expr {$yCZ + 1.13}]                    ;# CZ gate
    r poly $a [expr {$yCZ + 1.0}] $b [expr {$gCt + 1.68 + 0.13}]               ;# I4 gate
    set ygC [expr {($gCb + $gCt) / 2.0}]
    pcon $x4g $ygC v 0                                     ;# z -> I4, CZ
    set Tz 2.9
    r li [expr {$x4g - 0.085}] [expr {$ygC - 0.085}] [expr {$Tz + 0.085}] [expr {$ygC + 0.085}]
    set xdo [cx $i4n 0]
    r li $xdo [expr {$n4 + 0.3}] [expr {$xdo + 0.17}] [expr {$gCt + 0.5}]      ;# detout I4N -> I4P
    set xs4 [cx $i4n 2]
    set czr [cx $cz 2]
    r li $xs4 [expr {$yCZ + 1.0}] [expr {$czr + 0.17}] [expr {$n4 + 0.3}]         ;# vss I4N
    foreach i {0 2} { set c [cx $cz $i]; r li $c $R3 [expr {$c + 0.17}] [expr {$yCZ + 1.0}] }
    # D1 / MP1: one vertical island, n2 drain at the bottom, vcc at the top
    set xd1 [expr {$xn2 - 0.075 - $det_d1_w}]
    # MP1 (W 1) is at least as wide as D1: the island is D1's width up to node a, then widens
    # to the left to MP1's 1 um from 0.25 below MP1's gate (node a 0.35 long: the step 0.1
    # clear of D1's gate poly)
    if {$det_d1_w > 1.0 + 1e-6} { error "D1 (W $det_d1_w) wider than MP1 (W 1): the shared island is drawn for D1 <= MP1" }
    set xm1 [expr {$xd1 + $det_d1_w - 1.0}]
    if {$xm1 < $x4 + 1.03 + 0.3 - 1e-6} { error "D1 / MP1 (W 1) do not fit beside I4P" }
    set d1 [visl p $xd1 $gCt $det_d1_w [list {c n2} [list g n2 $det_d1_l] {c a 0.35} {g vcond} {c vcc}]]
    set d1g [expr {$gCt + 0.265}]
    set mpg [expr {$gCt + 0.265 + $det_d1_l + 0.35}]
    set mpt [expr {$mpg + 0.765}]
    if {$xm1 < $xd1 - 1e-6} {
        r mvpdiff $xm1 [expr {$mpg - 0.25}] $xd1 $mpt
        # vcc contacts across the widened part
        set cyv [g5 [expr {$mpt - 0.21}]]
        set xcv [g5 [expr {$xd1 + ($det_d1_w - 0.17) / 2.0 - 0.34}]]
        for {set xx1 $xcv} {$xx1 >= $xm1 + 0.075 - 1e-6} {set xx1 [expr {$xx1 - 0.34}]} {
            r mvpdc $xx1 $cyv [expr {$xx1 + 0.17}] [expr {$cyv + 0.17}]
            r li [expr {$xx1 - 0.08}] $cyv [expr {$xd1 + $det_d1_w / 2.0}] [expr {$cyv + 0.17}]
        }
    }
    r poly [expr {$xd1 - 0.13}] $d1g [expr {$xd1 + $det_d1_w + 0.13}] [expr {$d1g + $det_d1_l}]   ;# D1 gate
    r poly $xn2 [expr {$gCt - 0.485}] [expr {$xn2 + 0.15}] [expr {$d1g + 0.2}]         ;# D1's gate stub
    r poly [expr {$xm1 - 0.13}] $mpg [expr {$xn2 + 0.435}] [expr {$mpg + 0.5}]        ;# MP1 gate
    set yn2c [expr {$gCt - 0.32}]
    r poly [expr {$xn2 - 0.06}] [expr {$yn2c - 0.165}] [expr {$xn2 + 0.21}] [expr {$yn2c + 0.165}]
    pcon [expr {$xn2 + 0.075}] $yn2c v 0                   ;# n2: D1's drain
    r li [expr {$xd1 + $det_d1_w - 0.08}] [expr {$yn2c - 0.085}] [expr {$xn2 + 0.16}] [expr {$gCt + 0.04}]
    set xdr [expr {$xd1 + $det_d1_w - 0.245}]
    r li $xdr [expr {$yn2c - 0.085}] [expr {$xn2 + 0.16}] [expr {$yn2c + 0.085}]
    r li $xdr [expr {$yn2c - 0.085}] [expr {$xdr + 0.17}] [expr {$gCt + 0.21}]
    set R4 [expr {$mpt + 0.4}]
    set xc [g5 [expr {$xd1 + $det_d1_w / 2.0 - 0.085}]]
    r li $xc [expr {$mpt - 0.2}] [expr {$xc + 0.17}] $R4                        ;# MP1 vcc
    set xvc4 [cx $i4p 2]
    r li $xvc4 [expr {$gCt + 1.68 - 0.2}] [expr {$xvc4 + 0.17}] $R4             ;# I4P vcc
    set ympc [expr {$mpg + 0.25}]
    set xmpc [expr {$xn2 + 0.3}]
    pcon $xmpc $ympc v 0                                   ;# vcond -> MP1
    rails p $R3 [list 0.15 [expr {$xn2 - 0.1}]] $W

    # ---------------------------------------------------------------- zone D: vcon buffers
    # P row on R4, N row on R5: vconb | M1 vcon | supply | M3 vconb | vcond, vconb on the left
    # over the vconb track, vcond on the right over MP1's gate contact
    set xbuf [expr {3.89 - 1.83}]
    set pD [expr {$R4 + 0.5}]
    set gDb [expr {$pD + 0.84}]
    set nD [expr {$gDb + 1.2}]
    set H [expr {$nD + 0.42 + 0.55}]
    set pd [island p $xbuf $pD 0.84 {{c vconb} {g vcon} {c vcc} {g vconb} {c vcond}}]
    set nd [island n $xbuf $nD 0.42 {{c vconb} {g vcon} {c vss} {g vconb} {c vcond}}]
    foreach i {1 3} { lassign [seg $pd $i] a b; r poly $a [expr {$pD - 0.13}] $b [expr {$nD + 0.55}] }
    set ygD1 [expr {$gDb + 0.35}]
    set ygD2 [expr {$gDb + 0.85}]
    pcon [cmid $pd 1] $ygD1 v                              ;# vcon -> M1
    pcon [cmid $pd 3] $ygD2 v                              ;# vconb -> M3
    set xvb [cx $pd 0]; set xvd [cx $pd 4]
    r li $xvb [expr {$pD + 0.2}] [expr {$xvb + 0.17}] [expr {$nD + 0.2}]        ;# vconb
    r li $xvd [expr {$pD + 0.2}] [expr {$xvd + 0.17}] [expr {$nD + 0.2}]        ;# vcond
    r li $xvd [expr {$ympc - 0.085}] [expr {$xvd + 0.17}] [expr {$pD + 0.2}]
    r li [expr {$xmpc - 0.085}] [expr {$ympc - 0.085}] [expr {$xvd + 0.17}] [expr {$ympc + 0.085}]
    set xsp [cx $pd 2]
    r li $xsp $R4 [expr {$xsp + 0.17}] [expr {$pD + 0.2}]
    r li $xsp [expr {$nD + 0.2}] [expr {$xsp + 0.17}] $H
    rails n $R4 [list 0.33 [expr {$xvd - 0.2}]] $W
    r nwell 0 [expr {$gCb + 0.45}] $W [expr {$gDb + 0.45}]
    rails p $H [list 0.15 4.07] $W

    # ---------------------------------------------------------------- metal
    # met2 tracks: vconb 0.2 (buffers -> TN1 below NA) and TVB2 (-> TP2 in gap B); vcon TVC
    # (buffers -> TN2 above NB -> TP1 above PA); z Tz (gap B -> gap C); detout 1.0 (gap C ->
    # its pad at 2.62 above the buffers); vcc 3.3 (R2 -> R3) then 4.02 (-> R4 -> the vcon pad's
    # level, where the slice drops onto it at 3.5); vss 4.02 (R0 -> R3) then 0.6 (-> R5)
    set TVB0 0.23
    # vconb: strip -> M3's contact and the two tracks (met1 at ygD2)
    mc [expr {$xvb + 0.085}] $ygD2
    m1h [expr {$TVB0 - 0.16}] [expr {[cmid $pd 3] + 0.16}] $ygD2
    v1 $TVB0 $ygD2 ; v1 $TVB2 $ygD2
    m2v $TVB0 $ypc $ygD2 ; v1 $TVB0 $ypc
    m1h [expr {$TVB0 - 0.16}] [expr {$xtg + 0.16}] $ypc
    m2v $TVB2 $ytp2 $ygD2 ; v1 $TVB2 $ytp2
    # vcon: M1's contact (met1 at ygD1) -> track -> TN2, TP1
    m1h [expr {$TVC - 0.16}] [expr {[cmid $pd 1] + 0.16}] $ygD1
    v1 $TVC $ygD1 ; v1 $TVC $ytn2 ; v1 $TVC $ytp1
    m2v $TVC $ytp1 $ygD1
    # z: gap B -> gap C
    set yzb [expr {$nBb - 0.12}]
    r li $xz [expr {$yzb - 0.085}] [expr {$Tz + 0.085}] [expr {$yzb + 0.085}]
    mc $Tz $yzb ; v1 $Tz $yzb ; mc $Tz $ygC ; v1 $Tz $ygC ; m2v $Tz $yzb $ygC
    # detout: gap C -> pad
    set Tdo 1.05
    set ydo [expr {$gCb + 0.45}]
    set ydp [expr {$nD + 0.21}]
    mc [expr {$xdo + 0.085}] $ydo ; m1h [expr {$Tdo - 0.16}] [expr {$xdo + 0.245}] $ydo ; v1 $Tdo $ydo
    m2v $Tdo $ydo $ydp
    r metal2 [expr {$Tdo - 0.13}] [expr {$ydp - 0.15}] 2.75 [expr {$ydp + 0.15}]
    # vcc
    set yj [expr {$R3 + 0.92}]
    # (R2 -> 3.3 -> jog at yj, above n2's via over R3 -> 4.02; n2's met1 track passes under it)
    # (the supply tracks beside the n2 track at their minimum width, outer edges kept, their
    # vias on full pads: n2's capacitance to them)
    v1 3.3 $R2 ; r metal2 3.17 $R2 3.31 $yj
    r metal2 3.17 [expr {$yj - 0.13}] 4.15 [expr {$yj + 0.13}]
    v1 4.02 $R4 ; r metal2 4.01 $yj 4.15 [expr {$ygD1 + 0.16}]
    r metal2 3.355 [expr {$ygD1 - 0.15}] 4.15 [expr {$ygD1 + 0.15}]
    # vss
    # (full width below R1: the string's vss end comes down it to the pin on R0)
    v1 4.02 0 ; v1 4.02 $R1 ; v1 4.02 $R3 ; r metal2 3.89 0 4.15 $R1 ; r metal2 4.01 $R1 4.15 $R3
    v1 0.64 $R3 ; v1 0.64 $H ; m2v 0.64 $R3 $H
    v1 3.95 $H

    # n2: the chain current from D1's drain to the n2 head in metal.  D1's drain contact ->
    # met1 track (x 3.57-3.75, right of the rows, between the vcc 3.3 and vss/vcc 4.02 met2
    # tracks) down zones C and B, met2 hops across R3 and R2, a met1 column at the right edge
    # (x 3.86-4.0, clear of the o1 strap and IN1's o1 contact) across zone A, li 0.35 wide
    # across R1 down onto the head.  The gates stay on short stubs: IN1 (li from the head),
    # IP1 (poly from IN1's gate), D1 (poly to the contact below its drain)
    set Xn2 3.62
    set nc1 [expr {int(($det_d1_w - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set xdc [g5 [expr {$xd1 + ($det_d1_w - ($nc1 * 0.34 - 0.17)) / 2.0 + 0.085}]]
    set ydc [expr {$gCt + 0.125}]
    mc $xdc $ydc
    m1h [expr {$xdc - 0.16}] [expr {$Xn2 + 0.16}] $ydc
    # a met2 hop over rail y: vias 0.46 either side, 0.18 wide between them
    proc n2hop {x y} {
        v1 $x [expr {$y - 0.46}] ; v1 $x [expr {$y + 0.46}]
        r metal2 [expr {$x - 0.05}] [expr {$y - 0.46}] [expr {$x + 0.13}] [expr {$y + 0.46}]
    }
    r metal1 [expr {$Xn2 - 0.03}] [expr {$R3 + 0.3}] [expr {$Xn2 + 0.11}] $ydc
    n2hop $Xn2 $R3
    r metal1 [expr {$Xn2 - 0.03}] [expr {$R2 + 0.3}] [expr {$Xn2 + 0.11}] [expr {$R3 - 0.3}]
    n2hop $Xn2 $R2
    set yA2 [expr {$R2 - 0.46}]
    set yA1 [expr {$R1 + 0.46}]
    m1h [expr {$Xn2 - 0.16}] 4.0 $yA2
    r metal1 3.86 [expr {$yA1 - 0.16}] 4.0 [expr {$yA2 + 0.16}]
    m1h [expr {$Xn2 - 0.16}] 4.0 $yA1
    # R1: li across it as wide as the head (a met2 hop would cost n2 0.2 fF more for some
    # 40 Ohm less), an mcon onto the jog above it
    r li $XN [expr {$top(N) - 0.2}] [expr {$XN + 0.35}] [expr {$yA1 + 0.17}]
    mc $Xn2 $yA1

    # ---------------------------------------------------------------- pins, schematic order
    pin vcc metal1 0.0 [expr {$R2 - 0.16}] 0.3 [expr {$R2 + 0.16}] 1 power
    pin vss metal1 0.0 -0.16 0.3 0.16 2 ground
    pin vcon metal2 [expr {$TVC - 0.13}] [expr {$ygD1 - 0.15}] [expr {$TVC + 0.13}] [expr {$ygD1 + 0.15}] 3 signal
    for {set i 0} {$i < $trim_bits} {incr i} {
        set yg [dict get $trimpad $i]
        pin trim$i metal1 [expr {$xg - 0.145}] [expr {$yg - 0.145}] [expr {$xg + 0.145}] [expr {$yg + 0.145}] [expr {4 + $i}] signal
    }
    pin detout metal2 2.49 [expr {$ydp - 0.15}] 2.75 [expr {$ydp + 0.15}] [expr {4 + $trim_bits}] signal
    finish_cell detector $W $H DET "(resistor section 0 .. $R1)"
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/detector.gds"
quit -noprompt
