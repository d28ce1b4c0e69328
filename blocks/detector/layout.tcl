# Nudrel supply detector, trimmed poly pull-down (nudrel/netlist/schematics.py `detector`),
# sky130 thick-oxide (g5v0d10v5) devices and res_xhigh_po_0p35 resistors, painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
#         (through nudrel.physical, which sets NUDREL_SIZES to the size table as Tcl)
# Output: build/gds/detector.gds (and build/mag/detector.mag); env NUDREL_OUT overrides build/.
#
# Same 33 devices as detector.sch (26 FETs, every one one finger, CY/CZ included; 7 resistors).
# Width 4.22 um (column pitch); every drawn shape lies inside 0 <= x <= 4.22 (Magic's GDS adds
# hvi/hvntm/nwell overhangs past it).  Sizes from blocks/design.toml: D1 (det_d1_w/l), IP1 (det_ip1_w/l),
# IN1 (det_in1_w/l), switch W det_sw_w, resistor lengths det_r_base and det_r_step * 2^i +
# det_r_comp (i = 0 .. trim_bits-1); the height follows them.  Figures below: the sizes of 2026-12-17
# (D1 1/4, IP1 0.5/4, IN1 0.5/1, base 9.5, step 0.55 + 0.12, switch W 3): H = 61.27 um, resistor
# section 0 .. 38.27 (R1), R2 49.64, R3 52.85, R4 57.32.  The latch devices are fixed sizes
# (schematics.py `detector`): TN1/TP1 0.42/0.5, TN2/TP2 0.42/1, I2N 0.42/0.5, I2P 0.42/det_i2p_l, I3P 1.68/0.5,
# I3N 0.42/0.5, I4P 1.68/0.5, I4N 0.84/0.5, CY/CZ 1/1.
#
# Floor plan, bottom (y = 0) to top; met1 rails centred on their y with a tap strip:
#   vss rail R0 (p-tap)                                y = 0
#   resistor section (psub), y 0.6 .. ~35.4:
#     column V (x 0.105-0.455): from the bottom r4 head, R3, r3, R2, r2, R1, r1, R0, r0, RB, vss head
#     switch column (x 1.475-2.505): MS0..MS5, nfet W det_sw_w / 0.5, channel along x, each beside
#       the lower head of its resistor: lower terminal to that head (li for column N, met1 for
#       column V: li would cross the tap column), upper terminal by met1 (a vertical met1 in the
#       gap next to its column) to the upper head; gate contact above the switch with a met1 pad
#       = the trim<i> pin
#     column N (x 3.45-3.80): from the bottom r4 head, R4, r5, R5, n2 head
#     the two r4 heads are joined by met1 under the switches; p-tap column x 0.935-1.105
#     (LU.2 for the switches) between column V and the switches, li to both rails
#     Resistor = xpres (uhrpoly) body of length L - 0.16 between xpc heads >= 2.16 long (Magic
#     extracts sky130_fd_pr__res_xhigh_po_0p35 with l = body + 0.16); heads are stretched where a
#     switch needs room (the switch slots of both columns share one x range).
#     Magic's drc(full) holds uhrpoly to a 0.35 um minimum in both directions, so the shortest
#     segment needs L >= 0.51 um (the kit's own generator fails it at L = 0.5 as well).
#   vss rail R1 (p-tap)
#   near zone (o1 and x on li only, a few um from INV1; pass gates beside IN1/IP1):
#     IN1 (n, horizontal, o1 | n2 | vss from x 0.4) with its n2 gate contact below it (R1 + 0.5)
#     N row TN1 TN2 (o1 | vconb | x | vcon L1 | z, x 0.4-2.73)   I2N (vertical, x 3.03-3.45)
#     gap: crossed gates (vcon = TN2 gate + poly jog + TP1 gate, contact on TN2; vconb contacts
#       on TN1 and TP2 joined by met1 + the vconb track); x li across the gap -> met1 at mid-gap
#       -> I2 gate contact on the poly column that joins the I2N and I2P gates (x 3.665-3.935)
#     P row TP1 TP2 (same order, nwell)                            I2P (vertical, x 3.03-3.45,
#       L det_i2p_l: its gate runs up beside D1, which keeps its n2 contact stub above it)
#     o1 = one li strip at x 0.44-0.61 from IN1's drain through TN1's and TP1's sources to IP1's
#     drain contact; no met1/met2 on o1, nearest vcon metal is the vcon track 1.35 um away
#   Z4  nwell: IP1 strip (o1 at the bottom) | D1 strip, MP1 above D1 (vertical channels); n2 gate
#       bar IP1+D1, n2 contact at TD; MP1's vcond contact on its left (x 0.85), IP1's vcc li
#       along the left edge
#   vcc rail R2 (n-tap)
#   Z1  P row M3_p M1_p (W 0.84) / gap (gate contacts) / N row M3_n M1_n (W 0.42):
#       vcond | vconb gate | vcc/vss | vcon gate | vconb
#   vss rail R3                                       (vcon pin on its track here)
#   Zf  N row I3N (W 0.42) | I4N (W 0.84) / gap (y poly bar, y contact at 3.05) / P row I3P | I4P
#       (W 1.68); z at x 0.44-0.61, detout at 2.55-2.72 with its met2 pad at 2.62
#   vcc rail R4
#   Zg  P row CZ (1/1, S/D vcc, gate z) / gap / N row CY (1/1, S/D vss, gate y, x 2.15-3.68: its
#       hvi stays >= 0.35 inside the edge so that a mirrored neighbour's does not come within 0.7)
#   vss rail R5                                        y = H (top edge)
# Vertical met2: vcond 0.85 (Z1 -> MP1 gate) | vconb 1.315 and vcon 1.965 (Z1 -> the near-zone
#   gap) | z TD (2.585 at D1 W 1; near zone -> Zf) then 0.915 (Zf -> Zg) | y 3.05 (near zone ->
#   Zf -> Zg) | n2 3.5 (resistor top -> IN1 gate -> D1 gate, low) + vcc strap 3.5 (R2 - R4) |
#   vss strap 3.95.  The slice lands via2 on 3.5 level with the vcon pin and on the detout pad.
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
proc m1v {x y1 y2} { r metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 }
proc m2v {x y1 y2} { r metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}] }
# rail: tap strip tx1..tx2 + li + tap contacts/mcons, met1 across the full width, centred on y
proc rail {kind y tx1 tx2 W} {
    if {$kind eq "p"} { set tap mvpsd; set tc mvpsc } else { set tap mvnsd; set tc mvnsc }
    r $tap $tx1 [expr {$y - 0.085}] $tx2 [expr {$y + 0.085}]
    r li $tx1 [expr {$y - 0.085}] $tx2 [expr {$y + 0.085}]
    for {set x [expr {$tx1 + 0.2}]} {$x + 0.17 <= $tx2 - 0.12 + 1e-6} {set x [expr {$x + 0.5}]} {
        r $tc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        r mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    r metal1 0 [expr {$y - 0.16}] $W [expr {$y + 0.16}]
}
# resistor head (xpc, 0.35 wide) x0..x0+0.35, y0..y0+h, with an mcon strip and a met1 strip
proc rhead {x0 y0 h} {
    r xpc $x0 $y0 [expr {$x0 + 0.35}] [expr {$y0 + $h}]
    r mcon [expr {$x0 + 0.09}] [expr {$y0 + 0.1}] [expr {$x0 + 0.26}] [expr {$y0 + $h - 0.1}]
    r metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.04}] [expr {$x0 + 0.30}] [expr {$y0 + $h - 0.04}]
}

if {[catch {
    begin_cell detector
    # det_d1_w det_d1_l det_ip1_w det_ip1_l det_in1_w det_in1_l det_i2p_l det_r_base det_r_step det_r_comp det_sw_w
    # trim_bits from blocks/design.toml
    load_sizes
    if {$trim_bits < 3} { error "layout assumes at least 3 trim bits (got $trim_bits)" }

    set W 4.22
    # met2 tracks (x): vcond 0.85 | vconb 1.315 | vcon 1.965 | z TD | y 3.05 | n2 / vcc 3.5 |
    # vss 3.95; above R3 z moves to 0.915; detout pad 2.62 (the slice lands its via2 there)
    set TVD 0.85; set TVB 1.315; set TVC 1.965; set TY 3.05; set TZ2 0.915; set TT 2.62
    set TN 3.5; set TVCC 3.5; set TVSS 3.95
    # Z4 x plan: IP1 strip at 0.4, D1 / MP1 0.3 to its right; n2 and vcond gate contacts (and
    # the vcond track) 0.385 right of the wider of D1 / MP1
    set xd [expr {0.4 + $det_ip1_w + 0.3}]
    set TD [g5 [expr {$xd + max($det_d1_w, 1.0) + 0.385}]]
    if {$TD > 2.62} { error "D1/IP1 too wide for the 4.22 um pitch (z track at $TD)" }
    set TZ $TD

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
    # place: heads (bottom, length), bodies, switch slots; both columns' switches share the
    # switch x range, so a slot is pushed up past any slot already taken
    set slots {}
    set smin [expr {$hb0 + 0.6}]
    foreach c {V N} {
        set cur($c) $hb0
        set kk($c) 0
        set heads($c) {}
    }
    proc _free {s slots PS} {
        set moved 1
        while {$moved} {
            set moved 0
            foreach t $slots {
                if {abs($s - $t) < $PS - 1e-6} { set s [expr {$t + $PS}]; set moved 1 }
            }
        }
        return $s
    }
    # always place the column whose next head is lower
    set sw {}
    while {$kk(V) < [llength $colV] || $kk(N) < [llength $colN]} {
        if {$kk(N) >= [llength $colN] || ($kk(V) < [llength $colV] && $cur(V) <= $cur(N))} { set c V } else { set c N }
        set col [expr {$c eq "V" ? $colV : $colN}]
        lassign [lindex $col $kk($c)] name L bit
        set hb $cur($c)
        set h 2.16
        if {$bit >= 0} {
            set s [_free [g5 [expr {max($hb + 0.05, $smin)}]] $slots $PS]
            lappend slots $s
            set h [g5 [expr {max(2.16, $s + 0.75 - $hb)}]]
            lappend sw [list $bit $c $s $name]
        }
        lappend heads($c) [list $hb $h]
        # body = L - 0.16 (Magic extracts l = body + 0.16, the kit generator's convention)
        set body [g5 [expr {$L - 0.16}]]
        set res($name) [list $c [g5 [expr {$hb + $h}]] $body]
        set cur($c) [g5 [expr {$hb + $h + $body}]]
        incr kk($c)
    }
    # top heads: column V ends on vss, column N on n2
    foreach c {V N} { lappend heads($c) [list $cur($c) 2.16]; set top($c) [expr {$cur($c) + 2.16}] }
    set R1 [expr {ceil((max($top(V), $top(N)) + 0.6) * 100 - 1e-6) / 100.0}]
    foreach t $slots { if {$t + $SW + 0.625 + 0.4 > $R1} { error "switch slot at $t runs into the rail at $R1" } }

    # paint: heads, bodies
    foreach c {V N} {
        set x0 [expr {$c eq "V" ? $XV : $XN}]
        foreach hd $heads($c) { lassign $hd hb h; rhead $x0 $hb $h }
    }
    foreach name [array names res] {
        lassign $res($name) c yb body
        set x0 [expr {$c eq "V" ? $XV : $XN}]
        r xpres $x0 $yb [expr {$x0 + 0.35}] [expr {$yb + $body}]
    }
    # fold: the two bottom (r<trim_bits-2>) heads joined by met1 under the switch column
    m1h [expr {$XV + 0.05}] [expr {$XN + 0.30}] [expr {$hb0 + 0.25}]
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
        lassign $s_ bit c s name
        set rs [island n $XS $s $SW [list {c a} [list g trim$bit] {c b}]]
        hgate $rs 1 [expr {$s - 0.13}] [expr {$s + $SW + 0.45 + 0.165}]
        set yg [expr {$s + $SW + 0.45}]
        pcon $xg $yg v
        r metal1 [expr {$xg - 0.145}] [expr {$yg - 0.145}] [expr {$xg + 0.145}] [expr {$yg + 0.145}]
        dict set trimpad $bit $yg
        set yl [expr {$s + 0.35}]
        set ym [expr {$s + $SW - 0.3}]
        lassign $res($name) cc yb body
        set yu [expr {$yb + $body}]
        set hu ""
        foreach hd $heads($c) { if {abs([lindex $hd 0] - $yu) < 1e-6} { set hu [lindex $hd 1] } }
        if {$hu eq ""} { error "no head above $name" }
        set yU [expr {min(max($ym, $yu + 0.25), $yu + $hu - 0.25)}]
        if {$c eq "V"} {
            # lower: left contact -> met1 -> column V head (over the tap column li)
            mc $xcl $yl ; m1h [expr {$XV + 0.05}] [expr {$xcl + 0.115}] $yl
            # upper: right contact -> met1 -> left gap -> head above
            mc $xcr $ym ; m1h 0.62 [expr {$xcr + 0.115}] $ym
            r metal1 0.62 [expr {min($ym, $yU) - 0.16}] 0.82 [expr {max($ym, $yU) + 0.16}]
            m1h [expr {$XV + 0.05}] 0.82 $yU
        } else {
            # lower: right contact -> li -> column N head
            r li [expr {$xcr - 0.085}] [expr {$s + 0.2}] $XN [expr {$s + 0.55}]
            # upper: left contact -> met1 -> right gap -> head above
            mc $xcl $ym ; m1h [expr {$xcl - 0.115}] 3.15 $ym
            r metal1 2.95 [expr {min($ym, $yU) - 0.16}] 3.15 [expr {max($ym, $yU) + 0.16}]
            m1h 2.95 [expr {$XN + 0.30}] $yU
        }
    }
    # n2: column N top head -> via1 -> met2 TN up to the near zone
    set yn2h [expr {$top(N) - 0.4}]
    r metal1 [expr {$TN - 0.16}] [expr {$yn2h - 0.16}] [expr {$TN + 0.16}] [expr {$yn2h + 0.16}]
    v1 $TN $yn2h

    # ================================================================ logic y plan
    # near zone (INV1 + pass gates + I2, all on li around o1 and x), bottom to top
    set gzl [expr {$R1 + 0.5}]                                        ;# IN1 gate contact
    set n5 [expr {$gzl + 0.45}]; set n5t [expr {$n5 + $det_in1_w}]    ;# IN1
    set n3 [expr {$n5t + 0.5}];  set n3t [expr {$n3 + 0.42}]          ;# N row TN1 TN2
    set ya [expr {$n3t + 0.45}]
    set ym [expr {$ya + 0.51}]
    set yb [expr {$ym + 0.51}]
    set p3 [expr {$yb + 0.45}];  set p3t [expr {$p3 + 0.42}]          ;# P row TP1 TP2
    set s4 [expr {$p3t + 0.3}]                                        ;# Z4 strips bottom
    set gA [expr {$s4 + 0.265}]                                       ;# IP1 / D1 gates start
    set ip1t [expr {$s4 + 0.53 + $det_ip1_l}]
    set d1t [expr {$s4 + 0.53 + $det_d1_l}]
    set mp [expr {$d1t + 0.3}]; set mpt [expr {$mp + 1.03}]          ;# MP1 above D1
    if {$ip1t > $mp - 0.3 + 1e-6} { error "IP1 (L $det_ip1_l) longer than D1 (L $det_d1_l): its vcc contact meets the vcond gate contact" }
    set R2 [expr {max($ip1t, $mpt) + 0.5}]
    # Z1: vcon buffers
    set p1 [expr {$R2 + 0.5}];  set p1t [expr {$p1 + 0.84}]
    set g1 [expr {$p1t + 0.45}]
    set n1 [expr {$p1t + 0.9}]; set n1t [expr {$n1 + 0.42}]
    set R3 [expr {$n1t + 0.55}]
    # Zf: I3, I4
    set nf [expr {$R3 + 0.55}]; set nft [expr {$nf + 0.84}]
    set gf [expr {$nft + 0.45}]
    set pf [expr {$nft + 0.9}]; set pft [expr {$pf + 1.68}]
    set R4 [expr {$pft + 0.5}]
    # Zg: CZ, CY
    set pg [expr {$R4 + 0.5}];  set pgt [expr {$pg + 1.0}]
    set gg [expr {$pgt + 0.45}]
    set ng [expr {$pgt + 0.9}]; set ngt [expr {$ng + 1.0}]
    set H [expr {ceil(($ngt + 0.55) * 100 - 1e-6) / 100.0}]

    # ------------------------------------------------------------ rails and wells
    rail p 0 0.15 4.07 $W
    rail p $R1 0.15 4.07 $W
    rail n $R2 0.33 3.89 $W
    rail p $R3 0.15 4.07 $W
    rail n $R4 0.33 3.89 $W
    rail p $H 0.15 4.07 $W
    r nwell 0 [expr {$n3t + 1.0}] $W [expr {$p1t + 0.4}]
    r nwell 0 [expr {$nft + 0.5}] $W [expr {$pgt + 0.4}]

    # ------------------------------------------------------------ IN1 (gate contact below it)
    set in1 [island n 0.4 $n5 $det_in1_w [list {c o1} [list g n2 $det_in1_l] {c vss}]]
    if {[lindex [lindex $in1 end] 2] > 2.73 + 1e-6} { error "IN1 (L $det_in1_l) runs into the I2N column" }
    hgate $in1 1 [expr {$gzl - 0.165}] [expr {$n5t + 0.13}]
    lassign [lindex $in1 1] k ia ib
    set gcx [g5 [expr {($ia + $ib) / 2.0}]]
    pcon $gcx $gzl v
    set ivs [g5 [_cpos $in1 2]]
    r li $ivs $R1 [expr {$ivs + 0.17}] [expr {$n5 + 0.35}]          ;# vss
    # n2: IN1 gate -> the n2 track (resistor top below, D1 gate above)
    m1h [expr {$gcx - 0.16}] [expr {$TN + 0.16}] $gzl
    v1 $TN $gzl

    # ------------------------------------------------------------ TN1 TN2 (N) / TP1 TP2 (P)
    # crossed gates: vcon = TN2 gate + poly jog + TP1 gate (contact on TN2 at ya); vconb = TN1
    # gate (contact at ya) and TP2 gate (contact at yb), joined by met1 and the vconb track
    set tn [island n 0.4 $n3 0.42 {{c o1} {g vconb} {c x} {g vcon 1.0} {c z}}]
    set tp [island p 0.4 $p3 0.42 {{c o1} {g vcon} {c x} {g vconb 1.0} {c z}}]
    lassign [lindex $tn 1] k c1a c1b
    lassign [lindex $tn 3] k c2a c2b
    set c1 [expr {($c1a + $c1b) / 2.0}]
    set c2 [expr {($c2a + $c2b) / 2.0}]
    r poly $c1a [expr {$n3 - 0.13}] $c1b [expr {$ya + 0.165}]   ;# TN1 gate (vconb)
    r poly $c2a [expr {$n3 - 0.13}] $c2b [expr {$ym + 0.135}]   ;# TN2 gate (vcon)
    r poly $c1a [expr {$ym - 0.135}] $c2b [expr {$ym + 0.135}]  ;# vcon jog
    r poly $c1a [expr {$ym - 0.135}] $c1b [expr {$p3t + 0.13}]  ;# TP1 gate (vcon)
    r poly $c2a [expr {$yb - 0.165}] $c2b [expr {$p3t + 0.13}]  ;# TP2 gate (vconb)
    pcon $c1 $ya v
    pcon $c2 $ya v ; v1 $TVC $ya                                ;# vcon (TN2 gate)
    pcon $c2 $yb v
    m1h [expr {$c1 - 0.16}] [expr {$TVB + 0.16}] $ya ; v1 $TVB $ya   ;# vconb (TN1 gate)
    m1h [expr {$TVB - 0.16}] [expr {$c2 + 0.16}] $yb ; v1 $TVB $yb   ;# vconb (TP2 gate)
    # o1: IN1 drain, TN1 and TP1 sources and the IP1 drain on one li strip (no metal)
    r li 0.44 [expr {$n5 + 0.2}] 0.61 [expr {$s4 + 0.2}]        ;# o1
    # x: both middle contacts joined by li across the gap; met1 at ym to the I2 gate
    r li 1.23 [expr {$n3 + 0.2}] 1.40 [expr {$p3 + 0.2}]
    mc 1.315 $ym
    # z: both right contacts joined by li; met1 to the z track
    r li 2.52 [expr {$n3 + 0.2}] 2.69 [expr {$p3 + 0.2}]
    mc 2.605 $ya
    r metal1 [expr {min(2.445, $TZ - 0.16)}] [expr {$ya - 0.16}] [expr {max(2.765, $TZ + 0.16)}] [expr {$ya + 0.16}]
    v1 $TZ $ya

    # ------------------------------------------------------------ I2N / I2P (vertical, x 3.03-3.45)
    # I2N: vss at the bottom, y at the top; I2P: y at the bottom, vcc at the top; the two gates
    # joined by a poly column at the right with the x contact in the gap
    set i2n [visl n 3.03 [expr {$n3t - 1.03}] 0.42 {{c vss} {g x} {c y}}]
    # I2P is long (det_i2p_l, the power-up skew): its gate runs up beside D1, below the stub of
    # D1's gate contact (poly spacing 0.21 to it)
    set i2pt [expr {$p3 + 0.265 + $det_i2p_l}]
    if {$i2pt + 0.21 > [g5 [expr {$gA + $det_d1_l / 2.0}]] - 0.25 + 1e-6} {
        error "I2P (L $det_i2p_l) runs into D1's gate contact stub" }
    set i2p [visl p 3.03 $p3 0.42 [list {c y} [list g x $det_i2p_l] {c vcc}]]
    r poly 2.9 [expr {$n3t - 0.765}] 3.935 [expr {$n3t - 0.265}]   ;# I2N gate
    r poly 2.9 [expr {$p3 + 0.265}] 3.935 $i2pt                    ;# I2P gate
    r poly 3.665 [expr {$n3t - 0.765}] 3.935 [expr {$p3 + 0.765}]  ;# column
    pcon 3.8 $ym v 0 ; mc 3.8 $ym                               ;# x -> I2 gate (mcon)
    m1h 1.155 3.96 $ym                                          ;# x: met1 to it
    r li 3.155 $R1 3.325 [expr {$n3t - 1.03 + 0.21}]               ;# vss
    r li 3.155 [expr {$n3t - 0.21}] 3.325 [expr {$p3 + 0.21}]      ;# y: I2N -> I2P
    mc 3.24 $yb ; m1h [expr {$TY - 0.16}] 3.40 $yb ; v1 $TY $yb    ;# y -> y track
    r li 3.155 [expr {$i2pt + 0.265 - 0.21}] 3.325 $R2             ;# vcc

    # ------------------------------------------------------------ Z4: IP1, D1, MP1
    set ip1 [visl p 0.4 $s4 $det_ip1_w [list {c o1} [list g n2 $det_ip1_l] {c vcc}]]
    set d1  [visl p $xd $s4 $det_d1_w [list {c n2} [list g n2 $det_d1_l] {c a}]]
    set mp1 [visl p $xd $mp 1.0 {{c a} {g vcond 0.5} {c vcc}}]
    set ipr [expr {0.4 + $det_ip1_w}]
    r poly 0.27 $gA [expr {$ipr + 0.13}] [expr {$gA + $det_ip1_l}]        ;# IP1 gate
    r poly [expr {$xd - 0.13}] $gA [expr {$xd + $det_d1_w + 0.13}] [expr {$gA + $det_d1_l}]   ;# D1 gate
    r poly [expr {$ipr + 0.13}] $gA [expr {$xd - 0.13}] [expr {$gA + min($det_ip1_l, $det_d1_l)}]
    set yn2c [g5 [expr {$gA + $det_d1_l / 2.0}]]
    # the contact stub reaches right only around yn2c: I2P's long gate lies below it, x >= 2.9
    r poly [expr {$xd + $det_d1_w}] [expr {$yn2c - 0.25}] [expr {$TD + 0.215}] [expr {$yn2c + 0.25}]
    pcon $TD $yn2c v
    # MP1 gate (vcond): contact on its left, above IP1, on the vcond track
    set yvd [expr {$mp + 0.515}]
    r poly [expr {$TVD - 0.135}] [expr {$mp + 0.265}] [expr {$xd + 1.13}] [expr {$mp + 0.765}]
    pcon $TVD $yvd v
    v1 $TVD $yvd
    # n2: D1 drain -> spine at TD -> D1/IP1 gate contact -> n2 track
    set yo [expr {$s4 + 0.125}]
    set xdc [g5 [expr {$xd + $det_d1_w / 2.0}]]
    mc $xdc $yo ; m1h [expr {$xdc - 0.16}] [expr {$TD + 0.16}] $yo  ;# D1 drain
    m1v $TD [expr {$yo - 0.16}] [expr {$yn2c + 0.16}]
    m1h [expr {$TD - 0.16}] [expr {$TN + 0.16}] $yn2c ; v1 $TN $yn2c
    set xic [g5 [expr {0.4 + $det_ip1_w / 2.0}]]
    # a: D1 top contact to MP1 bottom contact
    r li [expr {$xd + 0.1}] [expr {$d1t - 0.21}] [expr {$xd + min($det_d1_w, 1.0) - 0.1}] [expr {$mp + 0.21}]
    # vcc: IP1 and MP1 sources up to R2
    r li 0.16 [expr {$ip1t - 0.21}] [expr {$xic + 0.085}] [expr {$ip1t - 0.04}]
    r li 0.16 [expr {$ip1t - 0.21}] 0.36 [expr {$R2 + 0.085}]
    r li [expr {$xd + 0.415}] [expr {$mpt - 0.21}] [expr {$xd + 0.585}] $R2

    # ------------------------------------------------------------ Z1: M3 M1 (P) / (N)
    set z1p [island p 0.4 $p1 0.84 {{c vcond} {g vconb} {c vcc} {g vcon} {c vconb}}]
    set z1n [island n 0.4 $n1 0.42 {{c vcond} {g vconb} {c vss} {g vcon} {c vconb}}]
    foreach i {1 3} { hgate $z1p $i [expr {$p1 - 0.13}] [expr {$n1t + 0.13}] }
    pcon 0.915 $g1 v                                            ;# M3 gate (vconb)
    pcon 1.715 $g1 v                                            ;# M1 gate (vcon)
    r li 0.44 [expr {$p1 + 0.2}] 0.61 [expr {$n1 + 0.2}]        ;# vcond drains
    r li 2.02 [expr {$p1 + 0.2}] 2.19 [expr {$n1 + 0.2}]        ;# vconb drains
    r li 1.23 $R2 1.40 [expr {$p1 + 0.2}]                      ;# vcc
    r li 1.23 [expr {$n1 + 0.2}] 1.40 $R3                      ;# vss
    set yp1 [expr {$p1 + 0.21}]
    mc 0.525 $yp1 ; m1h 0.365 [expr {$TVD + 0.16}] $yp1 ; v1 $TVD $yp1   ;# vcond
    set yn1 [expr {$n1 + 0.21}]
    mc 2.105 $yn1 ; m1h 0.755 2.265 $yn1                        ;# vconb drain -> M3 gate
    r metal1 0.755 [expr {$g1 - 0.16}] 1.075 [expr {$yn1 + 0.16}]
    v1 $TVB $yn1
    r metal1 1.555 [expr {$g1 - 0.16}] [expr {$TVC + 0.16}] [expr {$g1 + 0.16}]
    v1 $TVC $g1                                                 ;# vcon -> M1 gate

    # ------------------------------------------------------------ Zf: I3 | I4 (N) / (P)
    set i3n [island n 0.4 $nf 0.42 {{c z} {g y} {c vss}}]
    set i4n [island n 1.73 $nf 0.84 {{c vss} {g y} {c detout}}]
    set i3p [island p 0.4 $pf 1.68 {{c z} {g y} {c vcc}}]
    set i4p [island p 1.73 $pf 1.68 {{c vcc} {g y} {c detout}}]
    hgate $i3p 1 [expr {$nf - 0.13}] [expr {$pft + 0.13}]
    hgate $i4p 1 [expr {$nf - 0.13}] [expr {$pft + 0.13}]
    r poly 0.665 [expr {$gf - 0.135}] [expr {$TY + 0.165}] [expr {$gf + 0.135}]   ;# y bar
    pcon $TY $gf v ; v1 $TY $gf                                 ;# y
    r li 0.44 [expr {$nf + 0.2}] 0.61 [expr {$pf + 0.2}]        ;# z: I3N -> I3P
    set yzf [expr {$nf + 0.21}]
    mc 0.525 $yzf ; m1h 0.365 [expr {$TZ + 0.16}] $yzf ; v1 $TZ $yzf ; v1 $TZ2 $yzf   ;# z
    r li 1.22 $R3 1.39 [expr {$nf + 0.2}]                      ;# vss I3N
    r li 1.77 $R3 1.94 [expr {$nf + 0.2}]                      ;# vss I4N
    r li 1.22 [expr {$pft - 0.2}] 1.39 $R4                     ;# vcc I3P
    r li 1.77 [expr {$pft - 0.2}] 1.94 $R4                     ;# vcc I4P
    r li 2.55 [expr {$nf + 0.2}] 2.72 [expr {$pf + 0.2}]        ;# detout: I4N -> I4P
    set ydt [expr {$pf + 0.84}]
    mc 2.635 $ydt ; v1 $TT $ydt                                 ;# detout pad

    # ------------------------------------------------------------ Zg: CZ (P) / CY (N)
    set cz [island p 0.4 $pg 1.0 {{c vcc} {g z 1.0} {c vcc}}]
    set cy [island n 2.15 $ng 1.0 {{c vss} {g y 1.0} {c vss}}]
    hgate $cz 1 [expr {$pg - 0.13}] [expr {$gg + 0.165}]
    hgate $cy 1 [expr {$gg - 0.165}] [expr {$ngt + 0.13}]
    pcon 1.165 $gg v ; m1h [expr {$TZ2 - 0.16}] 1.325 $gg ; v1 $TZ2 $gg   ;# z -> CZ gate
    pcon $TY $gg v ; v1 $TY $gg                                 ;# y -> CY gate
    foreach i {0 2} {
        set xc [g5 [_cpos $cz $i]]
        r li $xc $R4 [expr {$xc + 0.17}] [expr {$pg + 0.2}]      ;# vcc CZ
        set xc [g5 [_cpos $cy $i]]
        r li $xc [expr {$ngt - 0.2}] [expr {$xc + 0.17}] $H      ;# vss CY
    }

    # ------------------------------------------------------------ met2 tracks and straps
    m2v $TN $yn2h $yn2c                                         ;# n2
    m2v $TVB $ya $yn1                                           ;# vconb
    m2v $TVC $ya $R3                                            ;# vcon (pin at R3)
    m2v $TVD $yvd $yp1                                          ;# vcond
    m2v $TZ $ya $yzf                                            ;# z
    m2v $TZ2 $yzf $gg
    m2v $TY $yb $gg                                             ;# y
    v1 $TVCC $R2 ; v1 $TVCC $R4 ; m2v $TVCC $R2 $R4
    v1 $TVSS 0 ; v1 $TVSS $R1 ; v1 $TVSS $R3 ; v1 $TVSS $H ; m2v $TVSS 0 $H

    # ------------------------------------------------------------ pins, schematic order
    pin vcc metal1 0.0 [expr {$R2 - 0.16}] 0.3 [expr {$R2 + 0.16}] 1 power
    pin vss metal1 0.0 -0.16 0.3 0.16 2 ground
    pin vcon metal2 [expr {$TVC - 0.13}] [expr {$R3 - 0.15}] [expr {$TVC + 0.13}] [expr {$R3 + 0.15}] 3 signal
    for {set i 0} {$i < $trim_bits} {incr i} {
        set yg [dict get $trimpad $i]
        pin trim$i metal1 [expr {$xg - 0.145}] [expr {$yg - 0.145}] [expr {$xg + 0.145}] [expr {$yg + 0.145}] [expr {4 + $i}] signal
    }
    pin detout metal2 [expr {$TT - 0.13}] [expr {$ydt - 0.15}] [expr {$TT + 0.13}] [expr {$ydt + 0.15}] [expr {4 + $trim_bits}] signal

    finish_cell detector $W $H DET "(resistor section 0 .. $R1)"
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/detector.gds"
quit -noprompt
