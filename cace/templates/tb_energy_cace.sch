v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_energy_cace: write delay and energy per write of the whole slice, full and half drive
(CACE template; blocks/slice/tb_write_sweep.spice is the sign-off deck, same stimulus and measurement)} -1400 -760 0 0 0.3 0.3 {}
T {The drive is set through the strobe: one strobe at vdec (3.0 V latches full, 4.2 V latches half), then vcc ramps
to the supply under test (28-38 ns) and the latch keeps its decision. 1.5 ns write pulse at t0 = 45 ns, precharge off
0.3 ns before it and back 0.2 ns after; worst data (q=1, din=0). t = v(we) 50 % -> q = qb; E = vcc x charge out of Vvcc
from 0.4 ns before the pulse over 10 ns (write + precharge restore, detector included). A drive not latched as forced,
a failed write or a lost half-selected cell gives NaN. energy_saving = 1 - E_half / E_full (cace/scripts/energy_saving.py).
Etrim0..5 hold trim0..5 at vcc (bit 1) or 0 (bit 0) for the die's trim code: .param trim_code, its corner's code from tb_trim (make cace writes it, nudrel/verify/cace_compare.py).
CACE fills CACE\{...\}; without CACE this opens and netlists as it is (the CACE\{...\} text stays).} -1400 -690 0 0 0.2 0.2 {}
C {slice.sym} 0 0 0 0 {name=xs}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l1 sig_type=std_logic lab=pcb}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l2 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l3 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l4 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l5 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l6 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} -80 0 0 0 {name=l7 sig_type=std_logic lab=vcon}
C {devices/lab_pin.sym} -80 20 0 0 {name=l8 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l9 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -80 60 0 0 {name=l10 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -80 80 0 0 {name=l11 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} -80 100 0 0 {name=l12 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} -80 120 0 0 {name=l13 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l16 sig_type=std_logic lab=bl0}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l17 sig_type=std_logic lab=blb0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l18 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 80 20 0 1 {name=l19 sig_type=std_logic lab=blb1}
C {devices/lab_pin.sym} 80 40 0 1 {name=l20 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 80 60 0 1 {name=l21 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 80 80 0 1 {name=l22 sig_type=std_logic lab=detout}
C {devices/vsource.sym} -1400 -450 0 0 {name=Vvcc value="pwl(0 \{vdec\} 28n \{vdec\} 38n \{vcc\})" savecurrent=false}
C {devices/lab_pin.sym} -1400 -480 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} -1400 -420 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} -1400 -340 0 0 {name=Vvss value="0" savecurrent=false}
C {devices/lab_pin.sym} -1400 -370 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -1400 -310 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -1400 -230 0 0 {name=Vcon value="pwl(0 \{vdec\} 5n \{vdec\} \{5n+tvr\} 0 \{5n+tvr+tstrobe\} 0 \{5n+2*tvr+tstrobe\} \{vdec\} 28n \{vdec\} 38n \{vcc\})" savecurrent=false}
C {devices/lab_pin.sym} -1400 -260 0 0 {name=l27 sig_type=std_logic lab=vcon}
C {devices/gnd.sym} -1400 -200 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} -1400 -120 0 0 {name=Vpcb value="pulse(0 \{vcc\} \{t0-0.3n\} \{tr\} \{tr\} \{tw+0.5n\} 10u)" savecurrent=false}
C {devices/lab_pin.sym} -1400 -150 0 0 {name=l29 sig_type=std_logic lab=pcb}
C {devices/gnd.sym} -1400 -90 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} -1400 -10 0 0 {name=Vwl value="pulse(0 \{vcc\} \{t0\} \{tr\} \{tr\} \{tw\} 10u)" savecurrent=false}
C {devices/lab_pin.sym} -1400 -40 0 0 {name=l31 sig_type=std_logic lab=wl}
C {devices/gnd.sym} -1400 20 0 0 {name=l32 lab=GND}
C {devices/vsource.sym} -1400 100 0 0 {name=Vsel0 value="pulse(0 \{vcc\} \{t0\} \{tr\} \{tr\} \{tw\} 10u)" savecurrent=false}
C {devices/lab_pin.sym} -1400 70 0 0 {name=l33 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -1400 130 0 0 {name=l34 lab=GND}
C {devices/vsource.sym} -1400 210 0 0 {name=Vsel1 value="0" savecurrent=false}
C {devices/lab_pin.sym} -1400 180 0 0 {name=l35 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -1400 240 0 0 {name=l36 lab=GND}
C {devices/vsource.sym} -1400 320 0 0 {name=Vwe value="pulse(0 \{vcc\} \{t0\} \{tr\} \{tr\} \{tw\} 10u)" savecurrent=false}
C {devices/lab_pin.sym} -1400 290 0 0 {name=l37 sig_type=std_logic lab=we}
C {devices/gnd.sym} -1400 350 0 0 {name=l38 lab=GND}
C {devices/vsource.sym} -1400 430 0 0 {name=Vdin value="0" savecurrent=false}
C {devices/lab_pin.sym} -1400 400 0 0 {name=l39 sig_type=std_logic lab=din}
C {devices/gnd.sym} -1400 460 0 0 {name=l40 lab=GND}
C {devices/vsource.sym} -1400 540 0 0 {name=Vt0 value="\{t0\}" savecurrent=false}
C {devices/lab_pin.sym} -1400 510 0 0 {name=l41 sig_type=std_logic lab=pt0}
C {devices/gnd.sym} -1400 570 0 0 {name=l42 lab=GND}
C {devices/capa.sym} 200 140 0 0 {name=Cl m=1 value=5f}
C {devices/lab_pin.sym} 200 110 0 0 {name=l43 sig_type=std_logic lab=detout}
C {devices/gnd.sym} 200 170 0 0 {name=l44 lab=GND}
C {devices/vcvs.sym} 700 300 0 0 {name=Etrim0 value="\{trim_code - 2*floor(trim_code/2)\}"}
C {devices/lab_pin.sym} 700 270 0 1 {name=lt1 sig_type=std_logic lab=trim0}
C {devices/gnd.sym} 700 330 0 0 {name=lt2 lab=GND}
C {devices/lab_pin.sym} 660 280 0 0 {name=lt3 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 660 320 0 0 {name=lt4 lab=GND}
C {devices/vcvs.sym} 1020 300 0 0 {name=Etrim1 value="\{floor(trim_code/2) - 2*floor(trim_code/4)\}"}
C {devices/lab_pin.sym} 1020 270 0 1 {name=lt5 sig_type=std_logic lab=trim1}
C {devices/gnd.sym} 1020 330 0 0 {name=lt6 lab=GND}
C {devices/lab_pin.sym} 980 280 0 0 {name=lt7 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 980 320 0 0 {name=lt8 lab=GND}
C {devices/vcvs.sym} 1340 300 0 0 {name=Etrim2 value="\{floor(trim_code/4) - 2*floor(trim_code/8)\}"}
C {devices/lab_pin.sym} 1340 270 0 1 {name=lt9 sig_type=std_logic lab=trim2}
C {devices/gnd.sym} 1340 330 0 0 {name=lt10 lab=GND}
C {devices/lab_pin.sym} 1300 280 0 0 {name=lt11 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 1300 320 0 0 {name=lt12 lab=GND}
C {devices/vcvs.sym} 700 470 0 0 {name=Etrim3 value="\{floor(trim_code/8) - 2*floor(trim_code/16)\}"}
C {devices/lab_pin.sym} 700 440 0 1 {name=lt13 sig_type=std_logic lab=trim3}
C {devices/gnd.sym} 700 500 0 0 {name=lt14 lab=GND}
C {devices/lab_pin.sym} 660 450 0 0 {name=lt15 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 660 490 0 0 {name=lt16 lab=GND}
C {devices/vcvs.sym} 1020 470 0 0 {name=Etrim4 value="\{floor(trim_code/16) - 2*floor(trim_code/32)\}"}
C {devices/lab_pin.sym} 1020 440 0 1 {name=lt17 sig_type=std_logic lab=trim4}
C {devices/gnd.sym} 1020 500 0 0 {name=lt18 lab=GND}
C {devices/lab_pin.sym} 980 450 0 0 {name=lt19 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 980 490 0 0 {name=lt20 lab=GND}
C {devices/vcvs.sym} 1340 470 0 0 {name=Etrim5 value="\{floor(trim_code/32) - 2*floor(trim_code/64)\}"}
C {devices/lab_pin.sym} 1340 440 0 1 {name=lt21 sig_type=std_logic lab=trim5}
C {devices/gnd.sym} 1340 500 0 0 {name=lt22 lab=GND}
C {devices/lab_pin.sym} 1300 450 0 0 {name=lt23 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 1300 490 0 0 {name=lt24 lab=GND}
C {sky130_fd_pr/corner.sym} 300 -300 0 0 {name=CORNER only_toplevel=false corner=CACE\{corner\}}
C {devices/code_shown.sym} -700 280 0 0 {name=TB only_toplevel=false value="
.temp CACE\{temperature\}
.option trtol=1 klu
.include CACE\{DUT_path\}
.include CACE\{root\}/blocks/detector/strobe.spice
.include CACE\{root\}/build/cace/trim/CACE\{corner\}.spice
.param vcc=CACE\{vcc\} vdec=3.0
.param t0=45n tw=1.5n tr=100p tcyc=10n
.ic v(xs.xcol.xcell0.q)=\{vdec\} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)=\{vdec\}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)=\{vdec\}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)=\{vdec\}
.control
* a drive other than the one forced or a write that did not happen writes no data: CACE then
* has no value for the condition and the comparison with the runner fails there (ngspice 45's
* let e = 0/0 would leave e as it was)
set bad = 0
foreach fl 1 0
  if $fl = 1
    alterparam vdec=3.0
  else
    alterparam vdec=4.2
  end
  reset
  tran 2p 55.5n 0 0.1n
  let vh = CACE\{vcc\}/2
  let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
  let tdet = v(pt0)[0] - 1n
  let ta = v(pt0)[0] - 0.4n
  let tb = ta + 10n
  meas tran dv find v(detout) at=tdet
  meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
  meas tran qv integ i(Vvcc) from=ta to=tb
  meas tran qend find v(xs.xcol.xcell0.q) at=tb
  meas tran qhs find v(xs.xcol.xcell1.q) at=tb
  let e = -qv * CACE\{vcc\}
  let full = dv gt vh
  if full ne $fl
    echo drive not latched as forced at full=$fl
    set bad = 1
  end
  if qend > vh
    echo write failed within the pulse at full=$fl
    set bad = 1
  end
  if qhs < vh
    echo half-selected cell lost its data at full=$fl
    set bad = 1
  end
  setplot const
  let t_$fl = tran1.tw
  let e_$fl = tran1.e
  destroy tran1
end
if $bad = 0
echo $&t_1 $&e_1 $&t_0 $&e_0 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo no data: a write failed or a drive was not as forced
end
.endc
"}
