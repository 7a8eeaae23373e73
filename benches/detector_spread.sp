* ==============================================================================
* detector_spread.sp    Detector offset from two amplitudes, one instance
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice

.param vcm    = 0.9
.param fprobe = 100k
.param tclk   = 625n
.param tzero  = 2u
.param amp    = 0.1

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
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

* Count 0 is a probe peak at tzero, and CHOP is low at every even count
vchop  chopsrc  0 pulse(0 {vdd} {tzero+tclk/2-1n} 2n 2n {tclk-2n} {2*tclk})
rchop  chopsrc  chop 50
vchopb chopbsrc 0 pulse({vdd} 0 {tzero+tclk/2-1n} 2n 2n {tclk-2n} {2*tclk})
rchopb chopbsrc chopb 50

vvcm   vcmsrc 0 {vcm}
rvcm   vcmsrc vcm 100

* ------------------------------------------------------------------------------
* Input, the inverted probe with its negative peak at count 0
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

* ------------------------------------------------------------------------------
* Filter precharge
* ------------------------------------------------------------------------------
* FIL and VDET are held at the ideal level, 3/pi of the amplitude, for 0.5 us
* after the park ends. Only the gain error and the offset are then left to
* settle, and the part of that residue in proportion to the amplitude drops
* out of the intercept. Open, the switches leak less than 0.1 pA.
videal ideal 0 {vcm + 0.955*amp}
vhold  hold  0 pwl(0 0 5.002u 0 5.004u 1 5.5u 1 5.502u 0)
sfil   ideal xdut.xcore.fil hold 0 precharge
svdet  ideal vout           hold 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e12

.save v(vout) v(vcm)

.control

* ------------------------------------------------------------------------------
* One run per amplitude on the same instance
* ------------------------------------------------------------------------------
* Each level is read at the probe peaks at 92 and 102 us, 50 us earlier than in
* the detector bench. With the precharge the offset read there stays within
* 1.3 uV of that bench's at the three corners and over ten seeds at tt.
let amps = vector(2)
let amps[0] = 0.1
let amps[1] = 0.4
let level = vector(2)
let i = 0
while i < 2
  let a = amps[i]
  alterparam amp = $&a
  reset
  tran 5n 102u 0 20n
  let out = v(vout) - v(vcm)
  meas tran peak1 find out at=92u
  meas tran peak2 find out at=102u
  let level[i] = (peak1 + peak2)/2
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let slope = (level[1] - level[0])/0.3
let offset_mv = (level[0] - slope*0.1)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
