* bitcell: write margin under mismatch, written by the half drive -- 25 write paths per process
* Each instance k is a whole write path of its own: write_driver (din=0, we=1, full=0: half A
* alone, as the detector decides at 3.6 V) -> colmux (sel0 on; the unselected pair bl1/blb1 held
* at vcc as precharged) -> bitcell starting at q=1 (.ic), which the write must flip to q=0.
* Every device of every path draws its own mismatch (AGAUSS per instance at parse time).
* Write margin, word-line sweep definition: the driver holds the pair (bl low, blb high) while
* the word line rises slowly from 0 V; WLcrit is the WL voltage at which q = qb (the cell flips).
*   write_margin_mc = vcc - WLcrit: the word-line voltage left over when the cell is written
* (<= 0: the half drive cannot write that cell; the sweep ends at vcc, no flip is found and the
* figure does not measure, so the runner stops naming the point).
* The sweep is a slow transient ramp, not a DC sweep: a DC sweep of many bistable cells loses
* their states when one flips (gmin stepping restarts the solution and every cell then "flips"
* at the same step); a ramp keeps each cell's history.  tramp = 400 ns per volt (in .param and
* .control alike).  The cell's regeneration lags the ramp, so the margin reads slightly low
* (conservative): ss/70 C 3.6 V, 25 samples, mean margin 100 ns/V 1.693 V, 400 ns/V 1.704 V,
* 1600 ns/V 1.709 V -> the quasi-static value lies about 8 mV above this bench's; sigma
* 17.1 vs 16.6 mV.  Max step 2 ns = 5 mV of word line (5 ns moved single samples by up to
* 7 mV, 10 ns by 28 mV).  The word line first rises fast to 0.35 vcc in 10 ns (no cell flips
* below about 0.5 vcc); the slow ramp starts there (figures within 1 mV of the full slow ramp).
* KLU solver (.options klu): 17 % faster than Sparse 1.3 on the detector array, same figures.
* Each line carries a 4th token k (the instance); the runner files it as run = process run x 25 + k.
* figures: write_margin_mc
* instances: 25
* dut: bitcell colmux write_driver
.options klu
.option seed=@SEED@
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.param vcc=3.6 tramp=400n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vwl wl 0 pwl(0 0 10n 0 20n {0.35*vcc} {20n+0.65*tramp*vcc} {vcc})
Xd0 vcc vss vss vcc vss dl0 dlb0 write_driver
Xm0 bl0 blb0 vcc vcc vcc vss dl0 dlb0 vss colmux
Xc0 bl0 blb0 wl vcc vss bitcell
Xd1 vcc vss vss vcc vss dl1 dlb1 write_driver
Xm1 bl1 blb1 vcc vcc vcc vss dl1 dlb1 vss colmux
Xc1 bl1 blb1 wl vcc vss bitcell
Xd2 vcc vss vss vcc vss dl2 dlb2 write_driver
Xm2 bl2 blb2 vcc vcc vcc vss dl2 dlb2 vss colmux
Xc2 bl2 blb2 wl vcc vss bitcell
Xd3 vcc vss vss vcc vss dl3 dlb3 write_driver
Xm3 bl3 blb3 vcc vcc vcc vss dl3 dlb3 vss colmux
Xc3 bl3 blb3 wl vcc vss bitcell
Xd4 vcc vss vss vcc vss dl4 dlb4 write_driver
Xm4 bl4 blb4 vcc vcc vcc vss dl4 dlb4 vss colmux
Xc4 bl4 blb4 wl vcc vss bitcell
Xd5 vcc vss vss vcc vss dl5 dlb5 write_driver
Xm5 bl5 blb5 vcc vcc vcc vss dl5 dlb5 vss colmux
Xc5 bl5 blb5 wl vcc vss bitcell
Xd6 vcc vss vss vcc vss dl6 dlb6 write_driver
Xm6 bl6 blb6 vcc vcc vcc vss dl6 dlb6 vss colmux
Xc6 bl6 blb6 wl vcc vss bitcell
Xd7 vcc vss vss vcc vss dl7 dlb7 write_driver
Xm7 bl7 blb7 vcc vcc vcc vss dl7 dlb7 vss colmux
Xc7 bl7 blb7 wl vcc vss bitcell
Xd8 vcc vss vss vcc vss dl8 dlb8 write_driver
Xm8 bl8 blb8 vcc vcc vcc vss dl8 dlb8 vss colmux
Xc8 bl8 blb8 wl vcc vss bitcell
Xd9 vcc vss vss vcc vss dl9 dlb9 write_driver
Xm9 bl9 blb9 vcc vcc vcc vss dl9 dlb9 vss colmux
Xc9 bl9 blb9 wl vcc vss bitcell
Xd10 vcc vss vss vcc vss dl10 dlb10 write_driver
Xm10 bl10 blb10 vcc vcc vcc vss dl10 dlb10 vss colmux
Xc10 bl10 blb10 wl vcc vss bitcell
Xd11 vcc vss vss vcc vss dl11 dlb11 write_driver
Xm11 bl11 blb11 vcc vcc vcc vss dl11 dlb11 vss colmux
Xc11 bl11 blb11 wl vcc vss bitcell
Xd12 vcc vss vss vcc vss dl12 dlb12 write_driver
Xm12 bl12 blb12 vcc vcc vcc vss dl12 dlb12 vss colmux
Xc12 bl12 blb12 wl vcc vss bitcell
Xd13 vcc vss vss vcc vss dl13 dlb13 write_driver
Xm13 bl13 blb13 vcc vcc vcc vss dl13 dlb13 vss colmux
Xc13 bl13 blb13 wl vcc vss bitcell
Xd14 vcc vss vss vcc vss dl14 dlb14 write_driver
Xm14 bl14 blb14 vcc vcc vcc vss dl14 dlb14 vss colmux
Xc14 bl14 blb14 wl vcc vss bitcell
Xd15 vcc vss vss vcc vss dl15 dlb15 write_driver
Xm15 bl15 blb15 vcc vcc vcc vss dl15 dlb15 vss colmux
Xc15 bl15 blb15 wl vcc vss bitcell
Xd16 vcc vss vss vcc vss dl16 dlb16 write_driver
Xm16 bl16 blb16 vcc vcc vcc vss dl16 dlb16 vss colmux
Xc16 bl16 blb16 wl vcc vss bitcell
Xd17 vcc vss vss vcc vss dl17 dlb17 write_driver
Xm17 bl17 blb17 vcc vcc vcc vss dl17 dlb17 vss colmux
Xc17 bl17 blb17 wl vcc vss bitcell
Xd18 vcc vss vss vcc vss dl18 dlb18 write_driver
Xm18 bl18 blb18 vcc vcc vcc vss dl18 dlb18 vss colmux
Xc18 bl18 blb18 wl vcc vss bitcell
Xd19 vcc vss vss vcc vss dl19 dlb19 write_driver
Xm19 bl19 blb19 vcc vcc vcc vss dl19 dlb19 vss colmux
Xc19 bl19 blb19 wl vcc vss bitcell
Xd20 vcc vss vss vcc vss dl20 dlb20 write_driver
Xm20 bl20 blb20 vcc vcc vcc vss dl20 dlb20 vss colmux
Xc20 bl20 blb20 wl vcc vss bitcell
Xd21 vcc vss vss vcc vss dl21 dlb21 write_driver
Xm21 bl21 blb21 vcc vcc vcc vss dl21 dlb21 vss colmux
Xc21 bl21 blb21 wl vcc vss bitcell
Xd22 vcc vss vss vcc vss dl22 dlb22 write_driver
Xm22 bl22 blb22 vcc vcc vcc vss dl22 dlb22 vss colmux
Xc22 bl22 blb22 wl vcc vss bitcell
Xd23 vcc vss vss vcc vss dl23 dlb23 write_driver
Xm23 bl23 blb23 vcc vcc vcc vss dl23 dlb23 vss colmux
Xc23 bl23 blb23 wl vcc vss bitcell
Xd24 vcc vss vss vcc vss dl24 dlb24 write_driver
Xm24 bl24 blb24 vcc vcc vcc vss dl24 dlb24 vss colmux
Xc24 bl24 blb24 wl vcc vss bitcell
.ic v(xc0.q)={vcc} v(xc0.qb)=0
.ic v(xc1.q)={vcc} v(xc1.qb)=0
.ic v(xc2.q)={vcc} v(xc2.qb)=0
.ic v(xc3.q)={vcc} v(xc3.qb)=0
.ic v(xc4.q)={vcc} v(xc4.qb)=0
.ic v(xc5.q)={vcc} v(xc5.qb)=0
.ic v(xc6.q)={vcc} v(xc6.qb)=0
.ic v(xc7.q)={vcc} v(xc7.qb)=0
.ic v(xc8.q)={vcc} v(xc8.qb)=0
.ic v(xc9.q)={vcc} v(xc9.qb)=0
.ic v(xc10.q)={vcc} v(xc10.qb)=0
.ic v(xc11.q)={vcc} v(xc11.qb)=0
.ic v(xc12.q)={vcc} v(xc12.qb)=0
.ic v(xc13.q)={vcc} v(xc13.qb)=0
.ic v(xc14.q)={vcc} v(xc14.qb)=0
.ic v(xc15.q)={vcc} v(xc15.qb)=0
.ic v(xc16.q)={vcc} v(xc16.qb)=0
.ic v(xc17.q)={vcc} v(xc17.qb)=0
.ic v(xc18.q)={vcc} v(xc18.qb)=0
.ic v(xc19.q)={vcc} v(xc19.qb)=0
.ic v(xc20.q)={vcc} v(xc20.qb)=0
.ic v(xc21.q)={vcc} v(xc21.qb)=0
.ic v(xc22.q)={vcc} v(xc22.qb)=0
.ic v(xc23.q)={vcc} v(xc23.qb)=0
.ic v(xc24.q)={vcc} v(xc24.qb)=0
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  let tstop = 25e-9 + 0.65 * 400e-9 * $vcc
  tran 1n $&tstop 0 2n
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    let qd = v(xc{$k}.q) - v(xc{$k}.qb)
    meas tran wc find v(wl) when qd=0 fall=1
    let wm = $vcc - wc
    echo "write_margin_mc $vcc $&wm $k" >> @OUT@
    unlet wc
  end
end
.endc
.end
