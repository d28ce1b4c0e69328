# Nudrel supply detector (paper Figs 9-10), sky130 thick-oxide (g5v0d10v5), painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/detector.gds (and build/mag/detector.mag); env NUDREL_OUT overrides build/.
#
# Same 17 devices and sizes as detector.sch, every device one finger. Width 4.22 um (column pitch).
# Long devices run vertically (channel length along y, gate poly a tall rectangle):
#   MN2 (n, 0.42/10) in its own column at the right edge, drain n2 at the bottom, source vss at top;
#   D1 (p, 1/4, stacked with MP1 1/0.5 in one strip) and IP1 (p, 0.5/4) share one n2 gate bar.
# Floor plan, bottom (y = 0) to top; met1 rails centred on their y with a tap strip:
#   vss rail R1 (p-tap)                               y = 0
#   Z5  IN1 (n 2/1, horizontal)                       | MN2 column (x 3.65-4.07, y 0.5-11.03)
#   Z4  nwell: IP1 strip | D1+MP1 strip (vertical)    |
#   vcc rail R2 (n-tap; MN2 gate contact on it)       |
#   Z1  P row M1 M3 / gap (shared gates) / N row M2 M4
#   vss rail R3 (p-tap, full width)
#   Z3  N row TN1 TN2 / gap (crossed gates: vcon poly jog, vconb li jog) / P row TP1 TP2
#   vcc rail R4
#   Z2  P row I2P | I3P / gap (shared gates) / N row I2N | I3N
#   vss rail R5                                       y = H (top edge)
# Vertical met2: o1 0.4 | vcon 0.915 | x 1.315 | vconb 1.715 | vcond 2.6 (low) + detout 2.62 (high)
#   | vcc strap 3.5 | vss strap 3.95. Pins: vcc vss (met1 rails), vcon detout (met2 tracks).

set out [expr {[info exists env(NUDREL_OUT)] ? $env(NUDREL_OUT) : [file normalize "[file dirname [file normalize [info script]]]/../../build"]}]
file mkdir $out/gds $out/mag

# shared drawing procs (g5 r pin mc); NUDREL_BLOCKS is set by nudrel.physical so that
# scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]
# item widths along the channel: gate = its L (default 0.5), end contact 0.265, inner 0.3
proc _segs {items p0} {
    set n [llength $items]
    set p $p0
    set res {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set k [lindex $it 0]
        if {$k eq "g"} {
            set w [expr {[llength $it] > 2 ? [lindex $it 2] : 0.5}]
        } elseif {$i == 0 || $i == $n - 1} { set w 0.265 } else { set w 0.3 }
        lappend res [list $k $p [expr {$p + $w}]]
        set p [expr {$p + $w}]
    }
    return $res
}
# contact centre along the channel for item i
proc _cpos {res i} {
    set n [llength $res]
    lassign [lindex $res $i] k a b
    if {$i == 0} { return [expr {$a + 0.04}] }
    if {$i == $n - 1} { return [expr {$b - 0.21}] }
    return [expr {($a + $b) / 2.0 - 0.085}]
}
# horizontal island: channel along x, width W along y
proc hisl {kind x0 y0 W items} {
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set dc   [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    set res [_segs $items $x0]
    r $diff $x0 $y0 [lindex [lindex $res end] 2] [expr {$y0 + $W}]
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set ys [g5 [expr {$y0 + ($W - $span) / 2.0}]]
    for {set i 0} {$i < [llength $res]} {incr i} {
        if {[lindex [lindex $res $i] 0] ne "c"} continue
        set cx [g5 [_cpos $res $i]]
        for {set j 0} {$j < $nc} {incr j} {
            set yy [expr {$ys + $j * 0.34}]
            r $dc $cx $yy [expr {$cx + 0.17}] [expr {$yy + 0.17}]
        }
        r li $cx [expr {$ys - 0.08}] [expr {$cx + 0.17}] [expr {$ys + $span + 0.08}]
    }
    return $res
}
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
proc pcon {x y dir {mc 1}} {
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        r li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    } else {
        r li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    if {$mc} { mc $x $y }
}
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

if {[catch {
    drc off
    # search only the run directory so no kit cell of the same name is picked up
    path search ""
    load detector -force

    set W 4.22
    set TO 0.4; set TV 0.915; set TX 1.315; set TB 1.715; set TD 2.6; set TT 2.62
    set TVCC 3.5; set TVSS 3.95

    # ------------------------------------------------------------ y plan
    set R1 0.0
    set n5 0.5;   set n5t [expr {$n5 + 2}]                 ;# IN1
    set gz [expr {$n5t + 0.45}]                            ;# IN1 gate contact
    set s4 [expr {$n5t + 0.9}]                             ;# Z4 strips bottom
    set R2 [expr {$s4 + 0.265 + 4 + 0.3 + 0.5 + 0.265 + 0.5}]
    set p1 [expr {$R2 + 0.5}];  set p1t [expr {$p1 + 0.42}]
    set g1 [expr {$p1t + 0.45}]
    set n1 [expr {$p1t + 0.9}]; set n1t [expr {$n1 + 0.42}]
    set R3 [expr {$n1t + 0.55}]
    set n3 [expr {$R3 + 0.55}]; set n3t [expr {$n3 + 0.42}]
    set ya [expr {$n3t + 0.45}]
    set ym [expr {$ya + 0.51}]
    set yb [expr {$ym + 0.51}]
    set p3 [expr {$yb + 0.45}]; set p3t [expr {$p3 + 0.42}]
    set R4 [expr {$p3t + 0.5}]
    set p2 [expr {$R4 + 0.5}];  set p2t [expr {$p2 + 0.84}]
    set g2 [expr {$p2t + 0.45}]
    set n2 [expr {$p2t + 0.9}]; set n2t [expr {$n2 + 0.42}]
    set H [expr {ceil(($n2t + 0.55) * 100 - 1e-6) / 100.0}]

    # ------------------------------------------------------------ rails and wells
    rail p $R1 0.15 4.07 $W
    rail n $R2 0.33 2.95 $W
    rail p $R3 0.15 4.07 $W
    rail n $R4 0.33 3.89 $W
    rail p $H 0.15 4.07 $W
    r nwell 0 [expr {$n5t + 0.4}] 3.3 [expr {$p1t + 0.4}]
    r nwell 0 [expr {$n3t + 1.0}] $W [expr {$p2t + 0.4}]

    # ------------------------------------------------------------ MN2 column (n 0.42/10, gate vcc)
    set mn [visl n 3.65 0.5 0.42 {{c n2} {g vcc 10} {c vss}}]
    lassign [lindex $mn 1] k ga gb
    r poly 3.52 $ga 4.2 $gb
    r poly 3.2 [expr {$R2 - 0.165}] 3.52 [expr {$R2 + 0.165}]
    pcon 3.335 $R2 v
    lassign [lindex $mn 2] k a b
    r li 3.775 $a 3.945 $R3                                     ;# source -> vss rail R3
    # drain n2 -> n2 met1 spine
    mc 3.86 0.625
    m1h 2.425 4.02 0.625

    # ------------------------------------------------------------ Z5: IN1 (n 2/1)
    set in1 [hisl n 0.4 $n5 2 {{c o1} {g n2 1.0} {c vss}}]
    hgate $in1 1 [expr {$n5 - 0.13}] [expr {$gz + 0.165}]
    r li 1.72 $R1 1.89 [expr {$n5 + 0.6}]                      ;# vss
    pcon 1.5 $gz v
    r li 1.415 $gz 1.585 [expr {$s4 + 0.21}]                   ;# n2: gate contact -> D1 drain li
    m1h 1.34 2.745 $gz                                          ;# n2 to spine
    m1v 2.585 0.465 [expr {$s4 + 2.46}]                         ;# n2 spine
    mc 0.525 1.5 ; m1h 0.24 0.69 1.5 ; v1 $TO 1.5               ;# o1

    # ------------------------------------------------------------ Z4: IP1 strip, D1+MP1 strip
    set ip1 [visl p 0.4 $s4 0.5 {{c o1} {g n2 4} {c vcc}}]
    set d1  [visl p 1.2 $s4 1.0 {{c n2} {g n2 4} {u a} {g vcond 0.5} {c vcc}}]
    lassign [lindex $d1 1] k ba bb
    r poly 0.27 $ba 2.8 $bb                                     ;# n2 bar (gates of IP1, D1)
    set yn2 [expr {($ba + $bb) / 2.0}]
    pcon 2.585 $yn2 v
    lassign [lindex $d1 3] k ma mb
    r poly 1.07 $ma 2.8 $mb                                     ;# MP1 gate (vcond)
    set yvd [expr {($ma + $mb) / 2.0}]
    pcon 2.585 $yvd v
    v1 $TD $yvd
    # o1: IP1 drain
    set yo [expr {$s4 + 0.125}]
    mc 0.65 $yo ; m1h 0.24 0.81 $yo ; v1 $TO $yo
    # vcc: IP1 and MP1 sources up to R2
    lassign [lindex $ip1 2] k a b
    r li 0.565 $a 0.735 $R2
    lassign [lindex $d1 4] k a b
    r li 1.6 $a 1.77 $R2

    # ------------------------------------------------------------ Z1: M1 M3 (P) / M2 M4 (N)
    set z1p [hisl p 0.4 $p1 0.42 {{c vconb} {g vcon} {c vcc} {g vconb} {c vcond}}]
    set z1n [hisl n 0.4 $n1 0.42 {{c vconb} {g vcon} {c vss} {g vconb} {c vcond}}]
    foreach i {1 3} { hgate $z1p $i [expr {$p1 - 0.13}] [expr {$n1t + 0.13}] }
    pcon 0.915 $g1 v
    pcon 1.715 $g1 v
    r li 0.44 [expr {$p1 + 0.2}] 0.61 [expr {$n1 + 0.2}]        ;# vconb drains
    r li 2.02 [expr {$p1 + 0.2}] 2.19 [expr {$n1 + 0.2}]        ;# vcond drains
    r li 1.23 $R2 1.40 [expr {$p1 + 0.2}]                      ;# vcc
    r li 1.23 [expr {$n1 + 0.2}] 1.40 $R3                      ;# vss
    set yp1 [expr {$p1 + 0.21}]
    mc 0.525 $yp1 ; m1h 0.4 1.875 $yp1                         ;# vconb drain -> M3/M4 gate
    r metal1 1.555 [expr {$yp1 - 0.16}] 1.875 [expr {$g1 + 0.16}]
    v1 $TB $g1
    v1 $TV $g1                                                  ;# vcon
    set yn1 [expr {$n1 + 0.21}]
    mc 2.105 $yn1 ; m1h 1.99 2.76 $yn1 ; v1 $TD $yn1            ;# vcond

    # ------------------------------------------------------------ Z3: TN1 TN2 (N) / TP1 TP2 (P)
    set tn [hisl n 0.4 $n3 0.42 {{c o1} {g vconb} {c x} {g vcon 1.0} {c detout}}]
    set tp [hisl p 0.4 $p3 0.42 {{c o1} {g vcon} {c x} {g vconb 1.0} {c detout}}]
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
    pcon $c2 $yb v
    pcon $c1 $yb v ; v1 $TV $yb                                 ;# vcon (TP1 gate)
    m1h [expr {$c1 - 0.16}] [expr {$TB + 0.16}] $ya ; v1 $TB $ya    ;# vconb (TN1 gate)
    m1h [expr {$TB - 0.16}] [expr {$c2 + 0.16}] $yb ; v1 $TB $yb    ;# vconb (TP2 gate)
    r li 0.44 [expr {$n3 + 0.2}] 0.61 [expr {$p3 + 0.2}]        ;# o1
    set yn3 [expr {$n3 + 0.21}]
    mc 0.525 $yn3 ; m1h 0.24 0.69 $yn3 ; v1 $TO $yn3
    r li 2.52 [expr {$n3 + 0.2}] 2.69 [expr {$p3 + 0.2}]        ;# detout
    set yp3 [expr {$p3 + 0.21}]
    mc 2.605 $yp3 ; v1 $TT $yp3
    # x: both middle contacts joined by li across the gap, up to TX at ym
    r li 1.23 [expr {$n3 + 0.2}] 1.40 [expr {$p3 + 0.2}]
    mc $TX $ym ; v1 $TX $ym

    # ------------------------------------------------------------ Z2: I2P | I3P / I2N | I3N
    set i2p [hisl p 0.4 $p2 0.42 {{c y} {g x} {c vcc}}]
    set i3p [hisl p 1.73 $p2 0.84 {{c vcc} {g y} {c detout}}]
    set i2n [hisl n 0.4 $n2 0.42 {{c y} {g x} {c vss}}]
    set i3n [hisl n 1.73 $n2 0.42 {{c vss} {g y} {c detout}}]
    hgate $i2p 1 [expr {$p2 - 0.13}] [expr {$n2t + 0.13}]
    hgate $i3p 1 [expr {$p2 - 0.13}] [expr {$n2t + 0.13}]
    set cx2 0.915; set cy2 [expr {(1.995 + 2.495) / 2.0}]
    pcon $cx2 $g2 v
    pcon $cy2 $g2 v
    r li 0.44 [expr {$p2 + 0.2}] 0.61 [expr {$n2 + 0.2}]        ;# y
    r li 2.55 [expr {$p2 + 0.2}] 2.72 [expr {$n2 + 0.2}]        ;# detout
    foreach x {1.22 1.77} {
        r li $x $R4 [expr {$x + 0.17}] [expr {$p2 + 0.3}]       ;# vcc
        r li $x [expr {$n2 + 0.2}] [expr {$x + 0.17}] $H        ;# vss
    }
    set yp2 [expr {$p2 + 0.21}]
    mc 0.525 $yp2 ; m1h 0.4 [expr {$cy2 + 0.16}] $yp2           ;# y -> I3 gate
    m1v $cy2 [expr {$yp2 - 0.16}] [expr {$g2 + 0.16}]
    m1h [expr {$cx2 - 0.16}] [expr {$TX + 0.16}] $g2 ; v1 $TX $g2   ;# x -> I2 gate
    set yn2 [expr {$n2 + 0.21}]
    mc 2.635 $yn2 ; v1 $TT $yn2                                 ;# detout

    # ------------------------------------------------------------ met2 tracks and straps
    m2v $TO 1.5 $yn3
    m2v $TV $g1 $yb
    m2v $TB $g1 $yb
    m2v $TD $yvd $yn1
    m2v $TX $ym $g2
    m2v $TT $yp3 $yn2
    v1 $TVCC $R2 ; v1 $TVCC $R4 ; m2v $TVCC $R2 $R4
    v1 $TVSS $R1 ; v1 $TVSS $R3 ; v1 $TVSS $H ; m2v $TVSS $R1 $H

    # ------------------------------------------------------------ pins, schematic order
    pin vcc metal1 0.0 [expr {$R2 - 0.16}] 0.3 [expr {$R2 + 0.16}] 1 power
    pin vss metal1 0.0 -0.16 0.3 0.16 2 ground
    pin vcon metal2 [expr {$TV - 0.13}] [expr {$R3 - 0.15}] [expr {$TV + 0.13}] [expr {$R3 + 0.15}] 3 signal
    pin detout metal2 [expr {$TT - 0.13}] [expr {$R4 - 0.15}] [expr {$TT + 0.13}] [expr {$R4 + 0.15}] 4 signal

    property FIXED_BBOX [list 0 0 [expr {round($W*100)}] [expr {round($H*100)}]]
    puts "DET-SIZE $W x $H"
    select top cell
    cd $out/mag
    save detector
    gds write $out/gds/detector.gds
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/detector.gds"
quit -noprompt
