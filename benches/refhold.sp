* ==============================================================================
* refhold.sp    Reference hold offset, MSB settling and droop
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/refhold.spice
.include ../cells/sar_dac.spice
.include benches/frame.spice

* ------------------------------------------------------------------------------
* Frame
* ------------------------------------------------------------------------------
* Times of the controller's counts, the hold at 2 us, with the array's
* sampling cut to four clocks.
.param level   = 0.95
.param clk     = 0.625u
.param sampled = 4
.param t_hold  = 2u
.param t_free  = {t_hold + (count_array_free - count_hold)*clk}
.param t_samp  = {t_hold + (count_array_samp - count_hold)*clk}
.param t_top   = {t_hold + (count_array_samp - count_hold + sampled)*clk}
.param t_send  = {t_top + (count_samp_end - count_top_release)*clk}
.param t_cm    = {t_top + (count_array_vcm - count_top_release)*clk}
.param t_msb   = {t_top + (count_search - count_top_release)*clk}
.param t_final = {t_msb + 5u}
.param t_end   = {t_final + 20u}
.param t_droop = {(count_done - count_hold)*clk}

.csparam clk     = {clk}
.csparam t_hold  = {t_hold}
.csparam t_msb   = {t_msb}
.csparam t_final = {t_final}
.csparam t_end   = {t_end}
.csparam t_droop = {t_droop}

* ------------------------------------------------------------------------------
* Supplies, VCM and bias
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vsup   vdda   vddref 0
vddd   vddd   0      {vdd}
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vlo    losrc  0      0
rlo    losrc  lo     50
vhi    hisrc  0      {vdd}
rhi    hisrc  hi     50

xbias  vdda 0 lo hi cv det ib bias_cmp bias
xlcmp  bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv   cv   cv   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  det  det  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Track and hold drivers
* ------------------------------------------------------------------------------
* Kit cells as at the top level: two inverters for TRK, and FLIP from the
* delay cell on TRK's inverse, so FLIP changes after TRK.
vtrk   trksrc 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+2n} 0)
rtrk   trksrc trk 50
xdtrb  trk    0 0 vddd vddd trk_b  sky130_fd_sc_hd__inv_1
xdtrt  trk_b  0 0 vddd vddd trk_t  sky130_fd_sc_hd__inv_1
xdflt  trk_b  0 0 vddd vddd flip_t sky130_fd_sc_hd__dlygate4sd3_1
xdflb  flip_t 0 0 vddd vddd flip_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Detector output and hold
* ------------------------------------------------------------------------------
vsrc   src  0    {level}
rdet   src  vdet 1meg
cdet   vdet 0    80f

xdut   vddref 0 ib lo hi lo hi vcm vdet trk_t trk_b flip_t flip_b vref refhold
cwref  vref 0 120f

* ------------------------------------------------------------------------------
* Array in a shortened frame
* ------------------------------------------------------------------------------
* Bottom plates leave VCM, sample VDET with the top plate on VCM, return to VCM
* with the top plate floating, then the MSB goes to VREF.
vsamp  sampsrc  0 pwl(0 0 {t_samp} 0 {t_samp+2n} {vdd} {t_send} {vdd} {t_send+2n} 0)
rsamp  sampsrc  samp  50
vsampb sampbsrc 0 pwl(0 {vdd} {t_samp} {vdd} {t_samp+2n} 0 {t_send} 0 {t_send+2n} {vdd})
rsampb sampbsrc sampb 50
vtops  topssrc  0 pwl(0 {vdd} {t_top} {vdd} {t_top+2n} 0)
rtops  topssrc  tops  50
vtopsb topsbsrc 0 pwl(0 0 {t_top} 0 {t_top+2n} {vdd})
rtopsb topsbsrc topsb 50
vcmo   cmsrc    0 pwl(0 {vdd} {t_free} {vdd} {t_free+2n} 0 {t_cm} 0 {t_cm+2n} {vdd})
rcmo   cmsrc    cm    50
vcmob  cmbsrc   0 pwl(0 0 {t_free} 0 {t_free+2n} {vdd} {t_cm} {vdd} {t_cm+2n} 0)
rcmob  cmbsrc   cmb   50
vcm9   cm9src   0 pwl(0 {vdd} {t_free} {vdd} {t_free+2n} 0 {t_cm} 0 {t_cm+2n} {vdd} {t_msb} {vdd} {t_msb+2n} 0)
rcm9   cm9src   cm9   50
vcm9b  cm9bsrc  0 pwl(0 0 {t_free} 0 {t_free+2n} {vdd} {t_cm} {vdd} {t_cm+2n} 0 {t_msb} 0 {t_msb+2n} {vdd})
rcm9b  cm9bsrc  cm9b  50
vref9  ref9src  0 pwl(0 {vdd} {t_msb} {vdd} {t_msb+2n} 0)
rref9  ref9src  ref9b 50

xdac   vddref 0 vdet vref vcm top topr samp sampb tops topsb
+      ref9b hi hi hi hi hi hi hi hi hi
+      cm9 cm cm cm cm cm cm cm cm cm
+      cm9b cmb cmb cmb cmb cmb cmb cmb cmb cmb
+      sar_dac

* Lower gmin so that the droop shows the junction leakage of the top plate
* rather than the 1 pS that ngspice puts across every junction.
.options vntol=1e-7 abstol=1e-15 gmin=1e-15
.save v(vref) v(vcm) v(vdet) i(vsup)
.tran 5n {t_end}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
* Reading times, from the .csparam lines
let t_pre   = t_hold - 10n
let t_held  = t_msb - 0.1u
let t_check = t_msb + clk
let t_last  = t_end - 10n

* One instance at both levels, so that both share one mismatch draw
let error = vector(2)
let settle = vector(2)
let droop = vector(2)
let supply = vector(2)
let pass = 0
while pass < 2
  if pass eq 1
    alterparam level = 1.28
    reset
  end
  run
  let diff = v(vref) - v(vcm)
  let track = v(vdet) - v(vcm)
  meas tran track_pre  find track at=t_pre
  meas tran diff_held  find diff  at=t_held
  meas tran diff_check find diff  at=t_check
  meas tran diff_final find diff  at=t_final
  meas tran diff_end   find diff  at=t_last
  meas tran isup       avg  i(vsup) from=t_final to=t_end
  let error[pass]  = (diff_held - track_pre)*1e3
  let settle[pass] = abs(diff_check - diff_final)*1e3
  let droop[pass]  = (diff_end - diff_final)*1e3*t_droop/(t_last - t_final)
  let supply[pass] = isup*1e6
  let pass = pass + 1
end

* The offset keeps the sign of the worse level. Droop is taken over 20 us and
* scaled to the frame's clocks from the hold to the last decision.
let offset_low_mv  = error[0]
let offset_high_mv = error[1]
if abs(error[0]) > abs(error[1])
  let offset_mv = error[0]
else
  let offset_mv = error[1]
end
let pedestal_mv = abs(offset_mv)
let settle_mv   = vecmax(settle)
let droop_mv    = vecmax(abs(droop))
let supply_ua   = vecmax(supply)
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_mv = $&offset_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "settle_mv = $&settle_mv"
echo "droop_mv = $&droop_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
