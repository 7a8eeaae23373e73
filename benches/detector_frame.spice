* ==============================================================================
* detector_frame.spice    Supplies, controls, input and load of the detector benches
* ==============================================================================

.include benches/frame.spice
.param vcm    = 0.9
.param fprobe = 100k
.param tclk   = 625n
.param tzero  = 2u
.param amp    = 0.1
.param t_hold = {tzero + count_hold*tclk}
.csparam t_hold = {t_hold}
.csparam tprobe = {1/fprobe}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The detector has its own supply so that supply_ua is its current alone.
vdet   vdda   0 {vdd}
vbias  vddb   0 {vdd}

vpd    pdsrc    0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd    pdsrc    pd 50
vpdb   pdbsrc   0 pwl(0 0 1u 0 1.002u {vdd})
rpdb   pdbsrc   pdb 50
vpark  parksrc  0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpark  parksrc  park 50
vparkb parkbsrc 0 pwl(0 0 5u 0 5.002u {vdd})
rparkb parkbsrc parkb 50

* Count 0 (a probe peak) is at tzero. CHOP changes on the falling clock edges
* from the first one after count 0, so it is low at every even count.
vchop  chopsrc  0 pulse(0 {vdd} {tzero+tclk/2-1n} 2n 2n {tclk-2n} {2*tclk})
rchop  chopsrc  chop 50
vchopb chopbsrc 0 pulse({vdd} 0 {tzero+tclk/2-1n} 2n 2n {tclk-2n} {2*tclk})
rchopb chopbsrc chopb 50

vvcm   vcmsrc 0 {vcm}
rvcm   vcmsrc vcm 100

* ------------------------------------------------------------------------------
* Input, the inverted probe as the C/V gives it: negative peak at count 0
* ------------------------------------------------------------------------------
vin    insrc 0 sin({vcm} {amp} {fprobe} 0 0 {-90-360*fprobe*tzero})
rin    insrc vin 100

* ------------------------------------------------------------------------------
* Bias and detector with the 8 pF load
* ------------------------------------------------------------------------------
xbias  vddb 0 pd pdb ib_cv ib_det ib_ref ib_cmp bias
xlcv   ib_cv  ib_cv  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp  ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut   vdda 0 ib_det pd pdb park parkb vcm chop chopb vin vout detector
cload  vout vcm 8p
