# Nudrel split write driver (paper Fig. 8), sky130 thick-oxide (g5v0d10v5), painted layers only.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/write_driver.gds (and build/mag/write_driver.mag); env NUDREL_OUT overrides build/.
#
# Same devices and sizes as write_driver.sch (30 FETs, L = 0.5). Every W is one finger except
# the output nfets: drv_wn > 12 is split into fingers of at most 12 um (two at 16 and 24),
# stacked in the row and joined (netgen adds parallel W): 38 extracted devices at 16 and 24.
# Row widths follow drv_wn drv_wp pre_wn din_wn from blocks/design.toml (sourced from
# $NUDREL_SIZES); the height H follows them, the width and the met2 track x positions do not.
# Figures below are for drv_wn 24, drv_wp 12, pre_wn 9, din_wn 1: H = 152.31 um (16/8/6: 107.31).
# Width 4.22 um = column pitch (two bitcells); every shape lies inside 0 <= x <= 4.22 (the GDS
# writer's hvi/nwell grow past it: drawn extent 4.995 um, -0.335 .. 4.66).
#
# Floor plan, bottom (y = 0) to top; horizontal met1 rails centred on their y with a tap strip:
#   vss rail (p-tap)                         y = 0     (abuts like the bitcell's vss rail)
#   N2   MEA2n MEA1n | MEB2n          W 9    gates contacted above the row (gN),
#   n-tap pieces (LU.3 for P2's far end) between the drain strips
#   P2   MEA2p MEA1p | MEB2p          W 18   gates contacted below (gP; joined to gN on met1)
#                                            and, enab / enbb, above the row too (ytop)
#   vcc rail (n-tap)                         y = 29.96
#   P1   MID1p | MEB1_pb MEB1_pa      W 2|18 \ gates shared with N1; an n-tap piece under MID1p
#   N1   MID1n | MEB1_nb MEB1_na      W 1|18 /  and a p-tap piece over MID1n (LU.3 / LU.2)
#   vss rail (p-tap)                         y = 67.91
#   N3   MID2n  W 1 ; P3 MID2p W 2            gate shared
#   vcc rail (n-tap)                         y = 72.86
#   P_dlb  MA_DLB_pd MA_DLB_pe | MB_DLB_pe MB_DLB_pd   W 12  one diffusion, dlb in the middle
#   P_dl   MA_DL_pd  MA_DL_pe  | MB_DL_pe  MB_DL_pd    W 12  (y 86.56 .. 98.56)
#   n-tap piece (left edge, on the vcc contact column) / nwell edge / p-tap piece (right edge,
#     on the vss contact column): LU.3 for P_dl's top, LU.2 for N_dl's bottom (rows > 15 um
#     from the rails); the dinb bar (c1-c4) runs between them, and the ena jog (TF -> c2)
#   N_dl   MA_DL_nd  MA_DL_ne  | MB_DL_ne  MB_DL_nd    2 x 12, en contacts in the finger gap
#   p-tap strip (li to the vss side columns; en gate contacts of each N row on either side)
#   N_dlb  MA_DLB_nd MA_DLB_ne | MB_DLB_ne MB_DLB_nd   2 x 12, en contacts in the finger gap
#   vss rail (p-tap)                         y = H
# Output columns c1..c4: data gate (dinb/dinbuf), en-A gate, en-B gate, data gate; the en gates run
# through both P rows (enab, enbb) and both N rows (ena, enb); dinb runs P_dl -> N_dl; dinbuf
# gates of P_dlb / N_dlb are tied by a poly bar under / over the row.  Over the N rows ena and
# enb run on met1 straps (x 1.6, 2.6) that join their contacts in every N gap; dl's N fingers
# join it on a met2 strap (x 2.11) from the P_dl / N_dl gap.
# Vertical met2 tracks (x centre): dinbuf 0.265 | vcc (low) + dl (high) 0.665 | dlb 1.42 |
#   enab 1.82 | enbb 2.32 | ena 2.72 | enb 3.12 | we (low) + dinb (high) 3.52 | vss 3.945 (= bitcell vss met2 x in the second bitcell).
#   dl and dlb leave at the top edge on met2 at the bitcell's bl / blb x (0.535-0.795, 1.29-1.55).
# Pins: vcc vss (met1 rails), din full (met1 pads at their poly contacts), we (met2), dl dlb (met2).


# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
# so that scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]

# gate poly over the i-th item of an island result, from y1 to y2
proc gate {res i y1 y2} {
    lassign [lindex $res $i] k xl xr
    r poly $xl $y1 $xr $y2
}
proc v1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# met1 over a row's supply contact column (row y0..y0+W, contacts at x): an mcon every 0.36 um
# on the contact column's li, met1 from y1 to y2
proc supcol {y0 W x y1 y2 {m0 -0.075} {m1 0.245}} {
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set ys [g5 [expr {$y0 + ($W - $span) / 2.0}]]
    # mcons on the li strip over the contacts, 0.36 apart (mcon.2), 0.06 inside the met1 ends
    set lo [expr {max($ys, $y1 + 0.06)}]
    set hi [expr {min($ys + $span, $y2 - 0.06)}]
    set n [expr {int(($hi - $lo - 0.17) / 0.36 + 1e-6) + 1}]
    set y0m [g5 [expr {$lo + ($hi - $lo - (($n - 1) * 0.36 + 0.17)) / 2.0}]]
    for {set j 0} {$j < $n} {incr j} { mc [expr {$x + 0.085}] [expr {$y0m + $j * 0.36 + 0.085}] }
    r metal1 [expr {$x + $m0}] $y1 [expr {$x + $m1}] $y2
}
# met1 over a supply li strip at x (0.17 wide) from y1 to y2, an mcon every 0.36 um on it (none
# within 0.35 of either end: the rails' own mcons)
proc listrap {x y1 y2} {
    set n [expr {int(($y2 - $y1 - 0.7 - 0.17) / 0.36 + 1e-6) + 1}]
    set y0m [g5 [expr {$y1 + ($y2 - $y1 - (($n - 1) * 0.36 + 0.17)) / 2.0}]]
    for {set j 0} {$j < $n} {incr j} { mc [expr {$x + 0.085}] [expr {$y0m + $j * 0.36 + 0.085}] }
    r metal1 [expr {$x - 0.075}] $y1 [expr {$x + 0.245}] $y2
}
# horizontal met1 line of height 0.32 centred on y
proc m1h {x1 x2 y} { r metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
# vertical met2 track at centre x (0.26 wide)
proc m2v {x y1 y2} { r metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
# rail: tap strip + li + mcons + met1, centred on y; kind p (p-tap) or n (n-tap)
proc rail {kind y W {where {}}} {
    if {$kind eq "p"} {
        set tap mvpsd; set tc mvpsc; set x1 0.15; set x2 [expr {$W - 0.15}]; set c0 0.35
    } else {
        set tap mvnsd; set tc mvnsc; set x1 0.33; set x2 [expr {$W - 0.33}]; set c0 0.5
    }
    if {$where eq "top"} {
        # top rail = the bitcell row's bottom rail: same tap footprint (one per bitcell)
        foreach {t1 t2} {0.15 1.96 2.26 4.07} {
            r $tap $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
            r li $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
        }
    } else {
        r $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        r li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }
    set xs {}
    for {set x $c0} {$x + 0.17 <= $x2 - 0.12 + 1e-6} {set x [expr {$x + 0.5}]} { lappend xs $x }
    # top rail: contacts exactly where the bitcell row above has its own (shared rail)
    if {$where eq "top"} { set xs {0.97 3.08} }
    foreach x $xs {
        r $tc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        r mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    r metal1 0 [expr {$y - 0.16}] $W [expr {$y + 0.16}]
}

if {[catch {
    begin_cell write_driver
    # device widths (um): drv_wn drv_wp (output halves, nfet / pfet W of each stacked device),
    # pre_wn (predriver nfet W; pfet and both NAND stacks 2x), din_wn (data-input inverters),
    # from blocks/design.toml
    load_sizes
    set pre_wp [expr {2 * $pre_wn}]
    set din_wp [expr {2 * $din_wn}]

    set W 4.22
    # met2 track centres
    set TA 0.265; set TB 0.665; set TC 1.42; set TD 1.82; set TE 2.32
    set TF 2.72;  set TG 3.12;  set TH 3.52; set TI 3.945

    # ------------------------------------------------------------ y plan
    set ya 0.0
    set n2 0.5;  set n2t [expr {$n2 + $pre_wn}]
    # between N2 and P2: N2's gate contacts (gN), an n-tap strip just inside the nwell (tc2: LU.3,
    # P2's far end is more than 15 um from the vcc rail once pre_wp > 14), P2's gate contacts
    # (gP); the two rows' gates meet on met1.  Above P2 a second contact row (ytop) for the
    # enab / enbb gates: contacted at both ends, the 18 um gates of MEA2_p / MEB2_p halve their
    # poly R (Magic's extresist: 0.9 kohm from one end to the middle of the gate)
    set gN [expr {$n2t + 0.35}]
    set tc2 [expr {$n2t + 0.815}]
    set p2 [expr {$n2t + 1.65}];  set p2t [expr {$p2 + $pre_wp}]
    set gP [expr {$p2 - 0.35}]
    set ytop [expr {$p2t + 0.35}]
    set yb [expr {$p2t + 0.81}]
    set p1 [expr {$yb + 0.5}];  set p1t [expr {$p1 + $pre_wp}]
    set g1 [expr {$p1t + 0.45}]
    set n1 [expr {$p1t + 0.9}];  set n1t [expr {$n1 + $pre_wp}]
    set yc [expr {$n1t + 0.55}]
    set n3 [expr {$yc + 0.55}];  set n3t [expr {$n3 + $din_wn}]
    set g3 [expr {$n3t + 0.45}]
    set p3 [expr {$n3t + 0.9}];  set p3t [expr {$p3 + $din_wp}]
    set yd [expr {$p3t + 0.5}]
    set gr [expr {$yd + 0.5}]
    set pb [expr {$gr + 0.135 + 0.21 + 0.13 + 0.025}]; set pbt [expr {$pb + $drv_wp}]
    set gp [expr {$pbt + 0.35}]
    set pl [expr {$pbt + 0.7}];  set plt [expr {$pl + $drv_wp}]
    set gb [expr {$plt + 0.13 + 0.22 + 0.135}]
    # between P_dl and N_dl (besides the dinb bar at gb): an n-tap piece at the left edge just
    # above P_dl and a p-tap piece at the right edge just below N_dl (LU.3 / LU.2: the tall rows
    # reach more than 15 um from the rails).  nwell edge at plt + 0.8 (MV n-tap surround 0.33),
    # p-tap 0.28 above it, N_dl 0.37 above the p-tap (diff/tap.15b).  The p-tap's 0.28 (0.13
    # would do inside one slice) keeps it 0.776 um from the n-tap piece of a slice placed side
    # by side to the right (0.48 across the edge, 0.61 up; MV diffusion in nwell to p-tap 0.76).
    set ntp [expr {$plt + 0.27}]
    set nwt [expr {$ntp + 0.41 + 0.33}]
    set ptp [expr {$nwt + 0.28}]
    # N rows in fingers of at most 12 um (nfn per device, stacked, gap gf between them, the en
    # gates contacted in every gap): Magic's extresist puts a device's gate and source/drain
    # terminals at the middle of its diffusion, so a 24 um single finger came out with 1.35
    # kohm of en gate poly and its vss terminal 150-210 ohm from the pin (12 um fingers: 0.5
    # kohm contacted at both ends, 0.9 at one; 63-125 ohm).  The fingers of a device are
    # parallel (netgen adds their W); their mid nodes (data/en stack) are contacted and
    # joined on li.
    set nfn [expr {max(1, int(ceil($drv_wn / 12.0 - 1e-9)))}]
    set wfn [g5 [expr {$drv_wn / $nfn}]]
    set gf 0.7
    set nl [expr {$ptp + 0.17 + 0.37}]; set nlt [expr {$nl + $nfn * $wfn + ($nfn - 1) * $gf}]
    # between N_dl and N_dlb: en gate contacts of N_dl (gn), a p-tap strip (ytp), en gate
    # contacts of N_dlb (gn2).  The strip keeps every N_dl point within LU.2's 15 um of a p-tap
    # (the two wide N rows no longer fit between the vss rails at yc and H).
    set gn [expr {$nlt + 0.35}]
    set ytp [expr {$gn + 0.43}]
    set gn2 [expr {$ytp + 0.43}]
    set nb [expr {$gn2 + 0.35}];  set nbt [expr {$nb + $nfn * $wfn + ($nfn - 1) * $gf}]
    set gt [expr {$nbt + 0.13 + 0.22 + 0.135}]
    set H [expr {ceil(($gt + 0.47) * 100 - 1e-6) / 100.0}]

    # ------------------------------------------------------------ rails and wells
    rail p $ya $W
    rail n $yb $W
    rail p $yc $W
    rail n $yd $W
    rail p $H $W top
    r nwell 0 [expr {$n2t + 0.4}] $W [expr {$n1 - 0.5}]
    r nwell 0 [expr {$n3t + 0.4}] $W $nwt

    # ------------------------------------------------------------ pair 2: MEA2 MEA1 | MEB2
    set i2an [island n 0.53 $n2 $pre_wn {{c ena} {g enab} {c vss} {g we} {c enab}}]
    set i2bn [island n 2.66 $n2 $pre_wn {{c enb} {g enbb} {c vss}}]
    set i2ap [island p 0.53 $p2 $pre_wp {{c ena} {g enab} {c vcc} {g we} {c enab}}]
    set i2bp [island p 2.66 $p2 $pre_wp {{c enb} {g enbb} {c vcc}}]
    foreach {res i} [list $i2an 1 $i2an 3 $i2bn 1] {
        gate $res $i [expr {$n2 - 0.13}] [expr {$gN + 0.165}]
        gate $res $i [expr {$gP - 0.165}] [expr {$i == 3 ? $p2t + 0.13 : $ytop + 0.165}]
    }
    # n-tap pieces between the drain strips, joined on li to P2's vcc contact columns
    foreach {x1 x2 xv} {0.91 1.98 1.36 3.04 3.89 3.48} {
        r mvnsd $x1 [expr {$tc2 - 0.085}] $x2 [expr {$tc2 + 0.085}]
        r li $x1 [expr {$tc2 - 0.085}] $x2 [expr {$tc2 + 0.085}]
        for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12 + 1e-6} {set x [expr {$x + 0.5}]} {
            r mvnsc $x [expr {$tc2 - 0.085}] [expr {$x + 0.17}] [expr {$tc2 + 0.085}]
        }
        r li $xv [expr {$tc2 - 0.085}] [expr {$xv + 0.17}] [expr {$p2 + 0.5}]
    }
    # ena / enab / enb drains cross the well edge on li
    foreach x {0.57 2.15 2.70} { r li $x [expr {$n2 + 0.5}] [expr {$x + 0.17}] [expr {$p2 + 0.5}] }
    # vss / vcc contacts to their rails
    foreach x {1.36 3.48} {
        r li $x $ya [expr {$x + 0.17}] [expr {$n2 + 0.5}]
        r li $x [expr {$p2t - 0.5}] [expr {$x + 0.17}] $yb
    }
    # gate contacts in the gap, N2's and P2's
    foreach y [list $gN $gP] {
        pcon 0.995 $y v ;# enab (MEA2)
        pcon 1.845 $y v ;# we   (MEA1)
        pcon 3.175 $y v ;# enbb (MEB2)
    }
    # and over P2: enab -> met2 jog to TD, enbb -> met1 jog to TE
    pcon 1.0 $ytop v ; v1 1.0 $ytop ; r metal1 0.87 [expr {$ytop - 0.16}] 1.13 [expr {$ytop + 0.16}]
    r metal2 0.87 [expr {$ytop - 0.16}] [expr {$TD + 0.13}] [expr {$ytop + 0.16}]
    pcon 3.14 $ytop v ; m1h [expr {$TE - 0.13}] 3.255 $ytop ; v1 $TE $ytop
    # we: down over N2, across to track TH
    r metal1 1.73 [expr {$n2 + 0.42}] 1.96 [expr {$gP + 0.145}]
    m1h 1.73 3.68 [expr {$n2 + 0.55}]
    v1 $TH [expr {$n2 + 0.55}]
    # enab: gate contact up over P2, to the enab drain strip and track TD
    set ye [expr {$p2 + 1.65}]
    r metal1 0.88 [expr {$gN - 0.145}] 1.11 [expr {$ye + 0.145}]
    m1h 0.88 2.38 $ye
    mc 2.235 $ye
    v1 $TD $ye
    # MEA1's enab drain column on met1 from N2 up to ye (on li alone, MEA1_n pulled enab down
    # through ~0.5 kohm: its mcon was at ye, 7 um up the strip)
    foreach {y0 w} [list $n2 $pre_wn $p2 $pre_wp] {
        supcol $y0 $w 2.15 [expr {$n2 + 0.85}] [expr {$ye - 0.22}] -0.03 0.2
    }
    r metal1 2.12 [expr {$ye - 0.3}] 2.35 [expr {$ye + 0.16}]   ;# to ye (its mcon: the jog's)
    # enbb: gate contacts up over P2, to track TE on met2 (below TF / TG; a met1 jog would
    # cross the enab column)
    set yf [expr {$p2 + 0.65}]
    r metal1 3.06 [expr {$gN - 0.145}] 3.29 [expr {$yf + 0.145}]
    r metal1 2.97 [expr {$yf - 0.16}] 3.29 [expr {$yf + 0.16}]
    v1 3.1 $yf
    r metal2 [expr {$TE - 0.13}] [expr {$yf - 0.16}] 3.23 [expr {$yf + 0.16}]
    # enb drain -> TG ; ena drain -> TF
    set yg [expr {$p2 + 2.95}]
    mc 2.785 $yg ; m1h 2.67 3.28 $yg ; v1 $TG $yg
    set yh [expr {$p2 + 3.45}]
    mc 0.655 $yh ; m1h 0.54 2.88 $yh ; v1 $TF $yh

    # ------------------------------------------------------------ pair 1: MID1 | NAND
    set i1ap [island p 0.53 [expr {$p1t - $din_wp}] $din_wp {{c dinb} {g din} {c vcc}}]
    set i1bp [island p 1.86 $p1 $pre_wp {{c vcc} {g full} {c enbb} {g we} {c vcc}}]
    set i1an [island n 0.53 $n1 $din_wn {{c dinb} {g din} {c vss}}]
    set i1bn [island n 1.86 $n1 $pre_wp {{c vss} {g full} {u xeb1} {g we} {c enbb}}]
    gate $i1ap 1 [expr {$p1t - $din_wp - 0.13}] [expr {$n1 + $din_wn + 0.13}]
    gate $i1bp 1 [expr {$p1 - 0.13}] [expr {$n1t + 0.13}]
    gate $i1bp 3 [expr {$p1 - 0.13}] [expr {$n1t + 0.13}]
    r li 0.57 [expr {$p1t - 0.5}] 0.74 [expr {$n1 + 0.5}]          ;# dinb drains
    foreach x {1.35 1.90 3.48} { r li $x $yb [expr {$x + 0.17}] [expr {$p1t - 0.5}] }
    foreach x {1.35 1.90} { r li $x [expr {$n1 + 0.5}] [expr {$x + 0.17}] $yc }
    pcon 1.045 $g1 v ;# din
    pcon 2.375 $g1 v ;# full
    pcon 3.175 $g1 v ;# we
    r metal1 0.90 [expr {$g1 - 0.145}] 1.19 [expr {$g1 + 0.145}]   ;# din pin pad
    r metal1 2.23 [expr {$g1 - 0.145}] 2.52 [expr {$g1 + 0.145}]   ;# full pin pad
    m1h 3.03 3.68 $g1 ; v1 $TH $g1                                  ;# we
    # enbb: P1 drain strip and N1 drain strip to TE
    set y [expr {$p1 + 0.75}]
    mc 2.775 $y ; m1h 2.19 2.92 $y ; v1 $TE $y
    set y [expr {$n1t - 1.15}]
    mc 3.565 $y ; m1h 2.19 3.71 $y ; v1 $TE $y
    # dinb: drain strip over N1 to TH (upper dinb segment)
    set ydb [expr {$n1 + 0.65}]
    mc 0.655 $ydb ; m1h 0.54 3.68 $ydb ; v1 $TH $ydb

    # predriver supply columns on met1 where the rows' own routing leaves room (the li alone put
    # the far end of a 12 um row ~185 ohm from its rail in the R+C extraction): P2 from its
    # rail at yb down to above the enab / enb / ena taps, P1 from yb up (its left column above
    # the enbb tap and below the slice's 'full' jog at g1 - 1.0, joined to the rail by its
    # li), N1 between the dinb and enbb taps
    supcol $p2 $pre_wp 3.48 [expr {$p2 + 3.25}] [expr {$yb}]
    supcol $p2 $pre_wp 1.36 [expr {$p2 + 3.75}] [expr {$yb}]
    supcol $p1 $pre_wp 3.48 $yb [expr {$p1t - 0.115}]
    supcol $p1 $pre_wp 1.90 [expr {$p1 + 1.05}] [expr {$p1t - 0.9}]
    supcol $n1 $pre_wp 1.90 [expr {$n1 + 0.95}] [expr {$n1t - 1.45}]
    foreach y [list [expr {$p1 + 3.0}] [expr {$p1 + 7.0}]] { m1h 1.825 3.725 $y }  ;# P1 left -> right
    # MID1 (din inverter, at the far ends of P1 / N1 from their rails): its supply li strips
    listrap 1.35 $yb [expr {$p1t - 0.9}]
    listrap 1.35 [expr {$n1 + 0.95}] $yc
    # LU.3 / LU.2: tap pieces beside the NAND, under MID1p (n-tap) and over MID1n (p-tap), on
    # MID1's supply strips: the 18 um P1 / N1 rows reach more than 15 um from their rails
    set y [expr {$p1t - $din_wp - 0.55}]
    r mvnsd 0.45 [expr {$y - 0.085}] 1.1 [expr {$y + 0.085}]
    r mvnsc 0.57 [expr {$y - 0.085}] 0.74 [expr {$y + 0.085}]
    r li 0.45 [expr {$y - 0.085}] 1.52 [expr {$y + 0.085}]
    set y [expr {$n1 + $din_wn + 0.6}]
    r mvpsd 0.45 [expr {$y - 0.085}] 1.1 [expr {$y + 0.085}]
    r mvpsc 0.57 [expr {$y - 0.085}] 0.74 [expr {$y + 0.085}]
    r li 0.45 [expr {$y - 0.085}] 1.52 [expr {$y + 0.085}]

    # ------------------------------------------------------------ pair 3: MID2
    set i3n [island n 0.53 $n3 $din_wn {{c dinbuf} {g dinb} {c vss}}]
    set i3p [island p 0.53 $p3 $din_wp {{c dinbuf} {g dinb} {c vcc}}]
    gate $i3n 1 [expr {$n3 - 0.13}] [expr {$p3t + 0.13}]
    r li 0.57 [expr {$n3 + 0.5}] 0.74 [expr {$p3 + 0.5}]
    r li 1.35 $yc 1.52 [expr {$n3 + 0.5}]
    r li 1.35 [expr {$p3t - 0.5}] 1.52 $yd
    pcon 1.045 $g3 v
    m1h 0.90 3.68 $g3 ; v1 $TH $g3                                  ;# dinb gate
    set y [expr {$n3 + 0.45}]
    mc 0.655 $y ; m1h 0.135 0.80 $y ; v1 $TA $y                     ;# dinbuf
    set ydbuf $y

    # ------------------------------------------------------------ output stage
    set rpb [island p 0.395 $pb $drv_wp {{c vcc} {g a} {u x} {g b} {c dlb} {g c} {u x} {g d} {c vcc}}]
    set rpl [island p 0.395 $pl $drv_wp {{c vcc} {g a} {u x} {g b} {c dl} {g c} {u x} {g d} {c vcc}}]
    # N rows: nfn fingers each (y of finger k: nl_k / nb_k); with more than one, the data/en mid
    # nodes (items 2, 6) are contacted so that li can join them across the finger gaps
    set xk [expr {$nfn > 1 ? "c" : "u"}]
    set nls {}; set nbs {}
    for {set k 0} {$k < $nfn} {incr k} {
        lappend nls [expr {$nl + $k * ($wfn + $gf)}]
        lappend nbs [expr {$nb + $k * ($wfn + $gf)}]
    }
    foreach y $nls { set rnl [island n 0.395 $y $wfn [list {c vss} {g a} [list $xk x] {g b} {c dl} {g c} [list $xk x] {g d} {c vss}]] }
    foreach y $nbs { set rnb [island n 0.395 $y $wfn [list {c vss} {g a} [list $xk x] {g b} {c dlb} {g c} [list $xk x] {g d} {c vss}]] }
    # finger gaps (y of their en gate contacts): N_dl's, N_dlb's
    set gfl {}; set gfb {}
    for {set k 1} {$k < $nfn} {incr k} {
        lappend gfl [expr {[lindex $nls $k] - $gf / 2.0}]
        lappend gfb [expr {[lindex $nbs $k] - $gf / 2.0}]
    }
    if {$nfn > 1} {
        foreach i {2 4 6} {
            set cx [g5 [_cpos $rnl $i]]
            r li $cx [expr {$nl + 0.5}] [expr {$cx + 0.17}] [expr {$nlt - 0.5}]
            r li $cx [expr {$nb + 0.5}] [expr {$cx + 0.17}] [expr {$nbt - 0.5}]
        }
    }
    # c1/c4 (items 1, 7): dinbuf on P_dlb down to its bar; dinb P_dl..N_dl; dinbuf N_dlb up to bar
    set barlo_t [expr {$gr + 0.135}]
    set barhi_b [expr {$gt - 0.135}]
    set barmid_b [expr {$gb - 0.135}]
    foreach i {1 7} {
        gate $rpb $i [expr {$gr - 0.135}] [expr {$pbt + 0.13}]
        gate $rpl $i [expr {$pl - 0.13}] [expr {$nlt + 0.13}]
        gate $rnb $i [expr {$nb - 0.13}] [expr {$gt + 0.135}]
    }
    # c2/c3 (items 3, 5): P rows enab/enbb, N rows ena/enb
    foreach i {3 5} {
        gate $rpb $i [expr {$pb - 0.13}] [expr {$plt + 0.13}]
        gate $rnl $i [expr {$nl - 0.13}] [expr {$gn + 0.165}]
        gate $rnb $i [expr {$gn2 - 0.165}] [expr {$nbt + 0.13}]
    }
    # p-tap strip between the N rows: tap + li, joined to vss through the li side columns
    r mvpsd 0.15 [expr {$ytp - 0.085}] [expr {$W - 0.15}] [expr {$ytp + 0.085}]
    r li 0.15 [expr {$ytp - 0.085}] [expr {$W - 0.15}] [expr {$ytp + 0.085}]
    for {set x 0.35} {$x + 0.17 <= $W - 0.27 + 1e-6} {set x [expr {$x + 0.5}]} {
        r mvpsc $x [expr {$ytp - 0.085}] [expr {$x + 0.17}] [expr {$ytp + 0.085}]
    }
    # tap pieces in the P_dl / N_dl gap: n-tap left (on the P rows' vcc contact column),
    # p-tap right (on the N rows' vss contact column); li joins each to its column
    r mvnsd 0.33 $ntp 0.6 [expr {$ntp + 0.41}]
    r mvnsc 0.38 [expr {$ntp + 0.12}] 0.55 [expr {$ntp + 0.29}]
    r li 0.33 [expr {$ntp + 0.04}] 0.605 [expr {$ntp + 0.37}]
    r li 0.435 [expr {$plt - 0.5}] 0.605 [expr {$ntp + 0.37}]
    r mvpsd 3.62 $ptp 4.07 [expr {$ptp + 0.17}]
    r mvpsc 3.75 $ptp 3.92 [expr {$ptp + 0.17}]
    r li 3.615 $ptp 4.07 [expr {$ptp + 0.17}]
    r li 3.615 $ptp 3.785 [expr {$nl + 0.5}]
    # poly bars c1..c4
    r poly 0.66 [expr {$gr - 0.135}] 3.56 [expr {$gr + 0.135}]
    r poly 0.66 [expr {$gb - 0.135}] 3.56 [expr {$gb + 0.135}]
    r poly 0.66 [expr {$gt - 0.135}] 3.56 [expr {$gt + 0.135}]
    # vcc / vss side contacts: li to the rails; dl strap P_dl -> N_dl
    foreach x {0.435 3.615} {
        r li $x $yd [expr {$x + 0.17}] [expr {$plt - 0.5}]
        r li $x [expr {$nl + 0.5}] [expr {$x + 0.17}] $H
    }
    r li 2.025 [expr {$plt - 0.5}] 2.195 [expr {$nl + 0.5}]
    # gate contacts
    pcon 1.31 $gr h                 ;# dinbuf (P_dlb bar)
    pcon 1.635 $gp v                ;# enab
    pcon 2.625 $gp v                ;# enbb
    pcon 3.385 $gb h                ;# dinb (bar)
    # N rows' en gates: contacts at 1.71 (ena) / 2.51 (enb), 0.23 from the mid-node and drain li
    # columns, on every N gap: the two ends of each row (gn, gn2) and every finger gap
    foreach y [concat $gfl [list $gn $gn2] $gfb] {
        pcon 1.71 $y v                  ;# ena
        pcon 2.51 $y v                  ;# enb
    }
    pcon 1.31 $gt h                 ;# dinbuf (N_dlb bar)
    m1h 0.135 1.455 $gr ; v1 $TA $gr
    m1h 1.52 1.98 $gp ; v1 $TD $gp
    m1h 2.16 2.77 $gp ; v1 $TE $gp
    m1h 3.24 3.68 $gb ; v1 $TH $gb
    m1h 2.395 3.28 $gn ; v1 $TG $gn
    m1h 0.135 1.455 $gt ; v1 $TA $gt
    # en straps on met1 over the N rows, joining all their en contacts: ena (c2, x 1.595-1.825)
    # from its jog in the P_dl / N_dl gap, enb (c3, x 2.395-2.625); the N drain columns between
    # them are 0.26 wide (0.155 spacing)
    set yen0 [expr {$nfn > 1 ? [lindex $gfl 0] : $gn}]
    set yen1 [expr {$nfn > 1 ? [lindex $gfb end] : $gn2}]
    # ena: TF up into the P_dl / N_dl gap (above the dl tap at ydl), across to c2
    set ydl [expr {$plt + 0.9}]
    set yj [expr {$ydl + 0.46}]
    m1h 1.595 2.85 $yj ; v1 $TF $yj
    # straps 0.14 wide between the contact pads, on the far side from the drain column (dl / dlb
    # fall while ena / enb rise: coupling between them counts twice)
    r metal1 1.595 [expr {$yj - 0.16}] 1.735 [expr {$yen1 + 0.145}]
    r metal1 2.485 [expr {$yen0 - 0.145}] 2.625 [expr {$yen1 + 0.145}]
    foreach y [concat $gfl [list $gn $gn2] $gfb] {
        r metal1 1.595 [expr {$y - 0.145}] 1.825 [expr {$y + 0.145}]
        r metal1 2.395 [expr {$y - 0.145}] 2.625 [expr {$y + 0.145}]
    }
    # dl: the centre li strap across the P_dl / N_dl gap -> TB (in the gap, clear of the
    # supply columns below); the N_dl drain columns join it on met2 (x 2.11, via1 every ~2 um:
    # the ena jog cuts their met1 in the gap) ; dlb: both centre strips -> TC (their mcons: the
    # drain columns'), N_dlb's from its top finger, above the ena strap
    mc 2.11 $ydl ; m1h 0.505 2.255 $ydl ; v1 $TB $ydl
    v1 2.11 $ydl
    set ypb [g5 [expr {$pb + $drv_wp / 2.0}]]
    m1h 1.26 2.255 $ypb ; v1 $TC $ypb
    set ynb [g5 [expr {[lindex $nbs end] + $wfn / 2.0}]]
    m1h 1.26 2.255 $ynb ; v1 $TC $ynb

    # supply columns: met1 over the end contact columns of the output rows (vcc on the P rows,
    # vss on the N rows), an mcon on every contact: the li alone (12.8 ohm/sq, 0.17 um wide)
    # put the far end of a 16 um row hundreds of ohms from its rail in the R+C extraction.
    # Right columns run on met1 to their rails (P rows down to yd, N rows up to H) and, on the
    # N rows, via1 onto the vss strap TI; the left ones join each row's contacts and reach the
    # rails through their short li ends (the dinbuf contacts at gr and gt cross on met1)
    set xl [g5 [_cpos $rpb 0]]
    set xr [g5 [_cpos $rpb 8]]
    # column extents: the outer contacts' mcons + 0.06, or the rail
    set e 0.115
    supcol $pb $drv_wp $xr $yd [expr {$plt - $e}]
    supcol $pl $drv_wp $xr $yd [expr {$plt - $e}]
    supcol $pb $drv_wp $xl [expr {$pb + $e}] [expr {$plt - $e}]
    supcol $pl $drv_wp $xl [expr {$pb + $e}] [expr {$plt - $e}]
    foreach y [concat $nls $nbs] {
        supcol $y $wfn $xr $ptp $H
        supcol $y $wfn $xl [expr {$nl + $e}] [expr {$nbt - $e}]
    }
    # the left columns reach their rails through li (the dinbuf taps at gr and gt cross them on
    # met1): that li is widened to 0.61 um between the rail and the row
    r li 0.36 $yd 0.97 [expr {$pb + 0.3}]
    r li 0.36 [expr {$nbt - 0.3}] 0.97 $H
    # output drains (dl, dlb: the centre contact columns) on met1 as well, joined to their taps:
    # dl tapped in the P_dl / N_dl gap lost ~60 ps of write time through 16 um of li (R+C)
    set xc [g5 [_cpos $rpb 4]]
    supcol $pb $drv_wp $xc [expr {$pb + $e}] [expr {$pbt - $e}]
    supcol $pl $drv_wp $xc [expr {$pl + $e}] [expr {$plt - $e}]
    foreach y $nls { supcol $y $wfn $xc [expr {$nl + $e}] [expr {$nlt - $e}] -0.045 0.215 }
    foreach y $nbs { supcol $y $wfn $xc [expr {$nb + $e}] [expr {$nbt - $e}] -0.045 0.215 }
    r metal1 [expr {$xc - 0.075}] [expr {$plt - $e}] [expr {$xc + 0.245}] [expr {$ydl + 0.16}]
    for {set y [expr {$nl + 0.5}]} {$y < $nlt - 0.3} {set y [expr {$y + 2.0}]} { v1 2.11 $y }
    m2v 2.11 [expr {$ydl - 0.16}] [expr {$y - 2.0 + 0.16}]
    # the right vss column onto the vss strap every ~2 um
    for {set y [expr {$nl + 0.5}]} {$y < $nbt - 0.3} {set y [expr {$y + 2.0}]} {
        r metal1 [expr {$xr - 0.075}] [expr {$y - 0.16}] [expr {$TI + 0.16}] [expr {$y + 0.16}]
        v1 $TI $y
    }

    # ------------------------------------------------------------ met2 tracks
    m2v $TA [expr {$ydbuf - 0.16}] [expr {$gt + 0.16}]              ;# dinbuf
    v1 $TB $yb ; v1 $TB $yd
    # vcc strap: yb -> yd, and on up over the P rows' left vcc column (via1 every ~2 um), whose
    # way to the rail is otherwise li (the dinbuf tap at gr crosses it on met1); dl takes TB over
    # from the P_dl / N_dl gap
    m2v $TB [expr {$yb - 0.16}] [expr {$ydl - 0.16 - 0.3}]
    for {set y [expr {$pb + 0.5}]} {$y < $plt - 0.3} {set y [expr {$y + 2.0}]} {
        r metal1 [expr {$xl - 0.075}] [expr {$y - 0.16}] [expr {$TB + 0.16}] [expr {$y + 0.16}]
        v1 $TB $y
    }
    m2v $TB [expr {$ydl - 0.16}] $H                                  ;# dl
    m2v $TC [expr {$ypb - 0.16}] $H                                  ;# dlb
    m2v $TD [expr {$ye - 0.16}] [expr {$gp + 0.16}]                 ;# enab
    m2v $TE [expr {$yf - 0.16}] [expr {$gp + 0.16}]                 ;# enbb
    m2v $TF [expr {$yh - 0.16}] [expr {$yj + 0.16}]                 ;# ena
    m2v $TG [expr {$yg - 0.16}] [expr {$gn + 0.16}]                 ;# enb
    m2v $TH [expr {$n2 + 0.55 - 0.16}] [expr {$g1 + 0.16}]          ;# we
    m2v $TH [expr {$ydb - 0.16}] [expr {$gb + 0.16}]                ;# dinb
    v1 $TI $ya ; v1 $TI $yc ; v1 $TI $H
    m2v $TI [expr {$ya - 0.16}] [expr {$H + 0.16}]                  ;# vss strap

    # ------------------------------------------------------------ pins, schematic order
    pin vcc metal1 0.0 [expr {$yb - 0.16}] 0.3 [expr {$yb + 0.16}] 1 power
    pin vss metal1 0.0 -0.16 0.3 0.16 2 ground
    pin din metal1 0.90 [expr {$g1 - 0.145}] 1.19 [expr {$g1 + 0.145}] 3 signal
    pin we metal2 [expr {$TH - 0.13}] 5.0 [expr {$TH + 0.13}] 5.3 4 signal
    pin full metal1 2.23 [expr {$g1 - 0.145}] 2.52 [expr {$g1 + 0.145}] 5 signal
    pin dl metal2 [expr {$TB - 0.13}] [expr {$H - 0.5}] [expr {$TB + 0.13}] [expr {$H - 0.2}] 6 signal
    pin dlb metal2 [expr {$TC - 0.13}] [expr {$H - 0.5}] [expr {$TC + 0.13}] [expr {$H - 0.2}] 7 signal

    finish_cell write_driver $W $H WD
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/write_driver.gds"
quit -noprompt
