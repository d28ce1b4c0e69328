v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_trip_cace: trip point of the trimmed detector decided by one strobe (CACE template; blocks/detector/tb_trip_strobed.spice is the sign-off deck)} -560 -400 0 0 0.3 0.3 {}
T {one strobe of the contract (blocks/detector/strobe.spice): vcon low from 5 ns for tstrobe, decision read tdec after vcon rises; bisection of the supply over 2.9-4.3 V, 12 steps (trip: the supply above which the strobe decides half drive).
Etrim0..5 hold trim0..5 at vcc (bit 1) or 0 (bit 0) for the die's trim code: .param trim_code, its corner's code from tb_trim (make cace writes it, nudrel/verify/cace_compare.py).
CACE fills CACE\{...\}; without CACE this opens and netlists as it is (the CACE\{...\} text stays).} -560 -360 0 0 0.2 0.2 {}
C {detector.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=vcon}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} -80 60 0 0 {name=l7 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 20 0 1 {name=l10 sig_type=std_logic lab=detout}
C {devices/vsource.sym} -400 -160 0 0 {name=Vcc value="\{vcc\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -190 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} -400 -130 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -300 -160 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -300 -130 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -200 -160 0 0 {name=Vcon value="pwl(0 \{vcc\} 5n \{vcc\} \{5n+tvr\} 0 \{5n+tvr+tstrobe\} 0 \{5n+2*tvr+tstrobe\} \{vcc\})" savecurrent=false}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l15 sig_type=std_logic lab=vcon}
C {devices/gnd.sym} -200 -130 0 0 {name=l16 lab=GND}
C {devices/capa.sym} 200 60 0 0 {name=Cl m=1 value=20f}
C {devices/lab_pin.sym} 200 30 0 0 {name=l17 sig_type=std_logic lab=detout}
C {devices/gnd.sym} 200 90 0 0 {name=l18 lab=GND}
C {devices/vcvs.sym} 700 260 0 0 {name=Etrim0 value="\{trim_code - 2*floor(trim_code/2)\}"}
C {devices/lab_pin.sym} 700 230 0 1 {name=lt1 sig_type=std_logic lab=trim0}
C {devices/gnd.sym} 700 290 0 0 {name=lt2 lab=GND}
C {devices/lab_pin.sym} 660 240 0 0 {name=lt3 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 660 280 0 0 {name=lt4 lab=GND}
C {devices/vcvs.sym} 1020 260 0 0 {name=Etrim1 value="\{floor(trim_code/2) - 2*floor(trim_code/4)\}"}
C {devices/lab_pin.sym} 1020 230 0 1 {name=lt5 sig_type=std_logic lab=trim1}
C {devices/gnd.sym} 1020 290 0 0 {name=lt6 lab=GND}
C {devices/lab_pin.sym} 980 240 0 0 {name=lt7 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 980 280 0 0 {name=lt8 lab=GND}
C {devices/vcvs.sym} 1340 260 0 0 {name=Etrim2 value="\{floor(trim_code/4) - 2*floor(trim_code/8)\}"}
C {devices/lab_pin.sym} 1340 230 0 1 {name=lt9 sig_type=std_logic lab=trim2}
C {devices/gnd.sym} 1340 290 0 0 {name=lt10 lab=GND}
C {devices/lab_pin.sym} 1300 240 0 0 {name=lt11 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 1300 280 0 0 {name=lt12 lab=GND}
C {devices/vcvs.sym} 700 430 0 0 {name=Etrim3 value="\{floor(trim_code/8) - 2*floor(trim_code/16)\}"}
C {devices/lab_pin.sym} 700 400 0 1 {name=lt13 sig_type=std_logic lab=trim3}
C {devices/gnd.sym} 700 460 0 0 {name=lt14 lab=GND}
C {devices/lab_pin.sym} 660 410 0 0 {name=lt15 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 660 450 0 0 {name=lt16 lab=GND}
C {devices/vcvs.sym} 1020 430 0 0 {name=Etrim4 value="\{floor(trim_code/16) - 2*floor(trim_code/32)\}"}
C {devices/lab_pin.sym} 1020 400 0 1 {name=lt17 sig_type=std_logic lab=trim4}
C {devices/gnd.sym} 1020 460 0 0 {name=lt18 lab=GND}
C {devices/lab_pin.sym} 980 410 0 0 {name=lt19 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 980 450 0 0 {name=lt20 lab=GND}
C {devices/vcvs.sym} 1340 430 0 0 {name=Etrim5 value="\{floor(trim_code/32) - 2*floor(trim_code/64)\}"}
C {devices/lab_pin.sym} 1340 400 0 1 {name=lt21 sig_type=std_logic lab=trim5}
C {devices/gnd.sym} 1340 460 0 0 {name=lt22 lab=GND}
C {devices/lab_pin.sym} 1300 410 0 0 {name=lt23 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 1300 450 0 0 {name=lt24 lab=GND}
C {sky130_fd_pr/corner.sym} 300 -200 0 0 {name=CORNER only_toplevel=false corner=CACE\{corner\}}
C {devices/code_shown.sym} -560 140 0 0 {name=TB only_toplevel=false value="
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/trim/CACE\{corner\}.spice
.param vcc=3.3
.include CACE\{root\}/blocks/detector/strobe.spice
Vtdec ptdec 0 \{tdec\}
.control
let lo = 2.9
let hi = 4.3
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam vcc = $&mid
  reset
  tran 20p 60n
  let vh = mid / 2
  meas tran trise when v(vcon)=vh rise=1
  let tread = trise + v(ptdec)[0]
  meas tran dv find v(detout) at=tread
  setplot const
  let dv = tran1.dv
  destroy tran1
  if dv gt const.mid / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let tr = (lo + hi) / 2
echo $&tr > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
