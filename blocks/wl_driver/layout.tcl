# Nudrel wordline driver, sky130 thick-oxide (g5v0d10v5), painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/wl_driver.gds (and build/mag/wl_driver.mag); env NUDREL_OUT overrides build/.
#
# Same devices as wl_driver.sch: INV1 (sel -> selb) and INV2 (selb -> wl), L = 0.5, every device
# as inv<k>_nf fingers of n_f (nfet) / p_f (pfet) um, from the [wordline] table of
# blocks/design.toml ($NUDREL_SIZES, variables wl_*).  Figures below: inv1_nf 2, inv2_nf 6,
# n_f 1.0, p_f 2.0.
#
# Height 5.23 um = the bitcell row pitch, rails where the bitcell has them, so the driver
# abuts its row (and mirrors with it, row pairs sharing rails):
#   y 0      p-tap + vss met1 rail (centred on the edge)
#   N strip  y 0.5 .. 0.5 + n_f           one diffusion: vss|a|selb|a|vss|b|wl|b|vss|b|wl|...|vss
#   gap      poly bars joining each inverter's fingers (one y), their contacts; li drain straps
#            cross it (selb: INV1's drain, wl: INV2's drains)
#   P strip  y 4.73 - p_f .. 4.73         the same columns, vcc at the sources
#   y 5.23   n-tap + vcc met1 rail (centred on the edge)
# Columns left to right: sel contact on INV1's bar at the left edge, INV1's two fingers (drain
# selb in the middle), INV2's fingers sharing INV1's right vss/vcc column.  selb: met1 at the gap
# from INV1's drain strap to the contact on INV2's bar (over a source column, where no li
# crosses the gap).  wl: met1 over the P strip joining INV2's drain columns, out at the right edge.
# Pins: vcc vss (met1 rails), sel (met1 pad on its poly contact), wl (met1, right edge).

# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]

# rail: tap strip + li + mcons + met1 across the cell, centred on y; kind p (p-tap) or n (n-tap)
proc rail {kind y W} {
    if {$kind eq "p"} {
        set tap mvpsd; set tc mvpsc; set x1 0.15; set x2 [expr {$W - 0.15}]; set c0 0.35
    } else {
        set tap mvnsd; set tc mvnsc; set x1 0.33; set x2 [expr {$W - 0.33}]; set c0 0.5
    }
    r $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    r li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x $c0} {$x + 0.17 <= $x2 - 0.12 + 1e-6} {set x [expr {$x + 0.5}]} {
        r $tc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        r mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    r metal1 0 [expr {$y - 0.16}] $W [expr {$y + 0.16}]
}
# contact column centre x of item i
proc ccx {res i} { return [expr {[g5 [_cpos $res $i]] + 0.085}] }

if {[catch {
    begin_cell wl_driver
    load_sizes
    set H 5.23
    set nf1 $wl_inv1_nf
    set nf2 $wl_inv2_nf
    set yn 0.5
    set ynt [expr {$yn + $wl_n_f}]
    set ypt 4.73
    set yp [expr {$ypt - $wl_p_f}]
    set yg [g5 [expr {($ynt + $yp) / 2.0}]]
    if {$yp - $ynt < 0.97} { error "n_f + p_f too large for the row pitch: gap [expr {$yp - $ynt}] < 0.97" }

    # one item list for both strips: INV1's fingers, then INV2's, sources shared
    set items {{c s}}
    for {set i 0} {$i < $nf1} {incr i} { lappend items {g a} [list c [expr {$i % 2 ? "s" : "selb"}]] }
    if {$nf1 % 2} { error "inv1_nf must be even (INV2 starts on a source column)" }
    for {set i 0} {$i < $nf2} {incr i} { lappend items {g b} [list c [expr {$i % 2 ? "s" : "wl"}]] }
    if {$nf2 % 2} { error "inv2_nf must be even (the island ends on a source column)" }
    set x0 0.9
    set rn [island n $x0 $yn $wl_n_f $items]
    set rp [island p $x0 $yp $wl_p_f $items]
    set xe [lindex [lindex $rn end] 2]
    set W [expr {ceil(($xe + 0.45) * 100 - 1e-6) / 100.0}]

    rail p 0 $W
    rail n $H $W
    r nwell 0 [expr {$yp - 0.33}] $W [expr {$H + 0.415}]

    # gates: poly columns from below the N strip to above the P strip, bars at yg
    set ga {}; set gb {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        lassign [lindex $rn $i] k xl xr
        if {$k ne "g"} continue
        r poly $xl [expr {$yn - 0.13}] $xr [expr {$ypt + 0.13}]
        if {[lindex [lindex $items $i] 1] eq "a"} { lappend ga $xl $xr } else { lappend gb $xl $xr }
    }
    set xs 0.35
    r poly [expr {$xs - 0.165}] [expr {$yg - 0.135}] [lindex $ga end] [expr {$yg + 0.135}]
    r poly [lindex $gb 0] [expr {$yg - 0.135}] [lindex $gb end] [expr {$yg + 0.135}]

    # sources to the rails, drains across the gap
    for {set i 0} {$i < [llength $items]} {incr i} {
        lassign [lindex $items $i] k net
        if {$k ne "c"} continue
        set cx [g5 [_cpos $rn $i]]
        if {$net eq "s"} {
            r li $cx 0 [expr {$cx + 0.17}] [expr {$yn + 0.5}]
            r li $cx [expr {$ypt - 0.5}] [expr {$cx + 0.17}] $H
        } else {
            r li $cx [expr {$yn + 0.3}] [expr {$cx + 0.17}] [expr {$ypt - 0.3}]
        }
    }
    # sel: contact on INV1's bar at the left edge, met1 pad = pin
    pcon $xs $yg v
    r metal1 [expr {$xs - 0.145}] [expr {$yg - 0.3}] [expr {$xs + 0.145}] [expr {$yg + 0.3}]
    # selb: INV1's drain strap (item 2) -> contact on INV2's bar over the next source column
    # (item 2 nf1 + 4: INV2's first source column between two of its gates)
    set isb 2
    set ibc [expr {2 * $nf1 + 4}]
    set xsb [ccx $rn $isb]
    set xbc [ccx $rn $ibc]
    pcon $xbc $yg h
    mc $xsb $yg
    r metal1 [expr {$xsb - 0.145}] [expr {$yg - 0.145}] [expr {$xbc + 0.145}] [expr {$yg + 0.145}]
    # wl: met1 over the P strip joining INV2's drain columns, to the right edge
    set ywl [g5 [expr {$yp + $wl_p_f / 2.0}]]
    set first 1
    for {set i [expr {2 * $nf1 + 1}]} {$i < [llength $items]} {incr i} {
        if {[lindex [lindex $items $i] 1] ne "wl"} continue
        set cx [ccx $rp $i]
        mc $cx $ywl
        if {$first} { set xw0 $cx; set first 0 }
    }
    r metal1 [expr {$xw0 - 0.145}] [expr {$ywl - 0.145}] $W [expr {$ywl + 0.145}]

    # ---- pins, schematic order: vcc vss sel wl
    pin vcc metal1 0.0 [expr {$H - 0.16}] 0.3 [expr {$H + 0.16}] 1 power
    pin vss metal1 0.0 -0.16 0.3 0.16 2 ground
    pin sel metal1 [expr {$xs - 0.145}] [expr {$yg - 0.3}] [expr {$xs + 0.145}] [expr {$yg + 0.3}] 3 signal
    pin wl metal1 [expr {$W - 0.3}] [expr {$ywl - 0.145}] $W [expr {$ywl + 0.145}] 4 signal

    finish_cell wl_driver $W $H WLD
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/wl_driver.gds"
quit -noprompt
