* ==============================================================================
* refhold.sp    Reference hold, pedestal, MSB settling and droop
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/refhold.spice

.param t_park  = 10u
.param t_track = 12u
.param t_hold  = 112u
.param t_msb   = {t_hold + 1.25u}
.param t_end   = {t_msb + 50u}

* ------------------------------------------------------------------------------
* Supply, VCM and bias
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vsup   vdda   vddref 0
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100

vpd    pdsrc  0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd    pdsrc  pd     50
vpdb   pdbsrc 0      pwl(0 0 1u 0 1.002u {vdd})
rpdb   pdbsrc pdb    50

xbias  vdda 0 pd pdb cv det ib bias_cmp bias
xlbiasc bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv   cv   cv   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  det  det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Park, track and hold
* ------------------------------------------------------------------------------
vpark  parksrc  0 pwl(0 {vdd} {t_park} {vdd} {t_park+2n} 0)
rpark  parksrc  park  50
vparkb parkbsrc 0 pwl(0 0 {t_park} 0 {t_park+2n} {vdd})
rparkb parkbsrc parkb 50

vtrk   trksrc   0 pwl(0 0 {t_track} 0 {t_track+2n} {vdd} {t_hold} {vdd} {t_hold+2n} 0)
rtrk   trksrc   trk   50
vtrkb  trkbsrc  0 pwl(0 {vdd} {t_track} {vdd} {t_track+2n} 0 {t_hold} 0 {t_hold+2n} {vdd})
rtrkb  trkbsrc  trkb  50

* Detector: 1.2 V through its last filter resistor, then the C1-phase level
vsrc   src 0 pwl(0 1.2 {t_msb} 1.2 {t_msb+1u} 1.05)
rdet   src vdet 1meg
cdet   vdet 0   50f

xdut   vddref 0 ib pd pdb park parkb vcm vdet trk trkb vref refhold

* ------------------------------------------------------------------------------
* MSB of the array, bottom plate from VCM to VREF
* ------------------------------------------------------------------------------
* Each side of the bottom-plate switch is a 500 ohm conductance ramped over 2 ns.
vsel   sel 0 pwl(0 0 {t_msb} 0 {t_msb+2n} 1)
bsw    bp  0 i = (v(bp) - v(vref))*v(sel)/500 + (v(bp) - v(vcm))*(1 - v(sel))/500
xmsb   vcm bp sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
cbp    bp   0    100f
cvref  vref 0    100f

* Lower gmin so the droop shows the junction leakage of the hold node rather
* than the 1 pS that ngspice puts across every junction (1.2 pA at 1.2 V).
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 gmin=1e-15
.save v(vref) v(vcm) v(src) v(xdut.hold) i(vsup)
.tran 5n {t_end}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run

* VREF against VCM, which is what the array divides
let diff = v(vref) - v(vcm)

* Times as in the .param lines
let t_hold  = 112u
let t_msb   = t_hold + 1.25u
let t_end   = t_msb + 50u
let t_pre   = t_hold - 0.1u
let t_post  = t_hold + 1.2u
let t_check = t_msb + 625n
let t_final = t_msb + 5u

meas tran vref_pre   find v(vref) at=t_pre
meas tran src_pre    find v(src)  at=t_pre
meas tran diff_pre   find diff    at=t_pre
meas tran diff_post  find diff    at=t_post
meas tran diff_check find diff    at=t_check
meas tran diff_final find diff    at=t_final
meas tran diff_end   find diff    at=t_end
meas tran isup       avg  i(vsup) from=t_final to=t_end

let offset_mv   = (vref_pre - src_pre)*1e3
let pedestal_mv = (diff_post - diff_pre)*1e3
let settle_mv   = abs(diff_check - diff_final)*1e3
let supply_ua   = isup*1e6

* Droop is simulated over 45 us and scaled to 150 us
let droop_mv    = (diff_end - diff_final)*1e3*150u/(t_end - t_final)

echo "offset_mv = $&offset_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "settle_mv = $&settle_mv"
echo "droop_mv = $&droop_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
