* ==============================================================================
* detector.sp    Chopped detector at four amplitudes, one instance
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

.save v(vout) v(vcm) i(vdet)

.control

* ------------------------------------------------------------------------------
* One run per amplitude on the same instance
* ------------------------------------------------------------------------------
* Each level settles for 150 us, 11 slowest filter poles after the park ends.
* It is then sampled at the last two probe peaks, where the chain samples it,
* and averaged over the last probe period for gain and ripple. A 20 ns maximum
* step moved the offset by at most 1.1 uV and the code errors by 0.005 LSB
* against 10 ns at the three corners (design notes, 10.4).
let amps = vector(4)
let amps[0] = 0.1
let amps[1] = 0.15
let amps[2] = 0.3
let amps[3] = 0.4
let level = vector(4)
let mean = vector(4)
let ripple = vector(4)
let supply = vector(4)
let i = 0
while i < 4
  let a = amps[i]
  alterparam amp = $&a
  reset
  tran 5n 162u 0 20n
  let out = v(vout) - v(vcm)
  let idd = -i(vdet)
  meas tran peak1 find out at=142u
  meas tran peak2 find out at=152u
  meas tran avgout avg out from=152u to=162u
  meas tran maxout max out from=152u to=162u
  meas tran minout min out from=152u to=162u
  meas tran avgidd avg idd from=152u to=162u
  let level[i] = (peak1 + peak2)/2
  let mean[i] = avgout
  let ripple[i] = (maxout - minout)/2/avgout*100
  let supply[i] = avgidd*1e6
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ideal = 1.5*2/pi
let slope = (level[3] - level[0])/0.3
let offset_mv = (level[0] - slope*0.1)*1e3
let error_p05_lsb = 1024*level[0]/level[3] - 256
let error_0_lsb = 1024*level[1]/level[2] - 512
let error_m05_lsb = 1024*level[2]/level[3] - 768
let gain_error_pct = ((mean[3] - mean[0])/0.3/ideal - 1)*100
let ripple_pct = vecmax(ripple)
let supply_ua = vecmax(supply)
echo "offset_mv = $&offset_mv"
echo "error_p05_lsb = $&error_p05_lsb"
echo "error_0_lsb = $&error_0_lsb"
echo "error_m05_lsb = $&error_m05_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "ripple_pct = $&ripple_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
