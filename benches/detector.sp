* ==============================================================================
* detector.sp    Detector output at two amplitudes, bias cell included
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice

.param vcm = 0.9
.param fprobe = 100k

* ------------------------------------------------------------------------------
* Supplies, PD released at 2 us, PARK at 15 us
* ------------------------------------------------------------------------------
vdda   vdda  0 {vdd}
vdda1  vdda1 0 {vdd}
vpd    pdsrc    0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd    pdsrc    pd 50
vpdb   pdbsrc   0 pwl(0 0 2u 0 2.002u {vdd})
rpdb   pdbsrc   pdb 50
vpark  parksrc  0 pwl(0 {vdd} 15u {vdd} 15.002u 0)
rpark  parksrc  park 50
vparkb parkbsrc 0 pwl(0 0 15u 0 15.002u {vdd})
rparkb parkbsrc parkb 50

vvcm   vcmsrc 0 {vcm}
rvcm   vcmsrc vcm 100

* ------------------------------------------------------------------------------
* Bias, IB_REF stands in for the second detector's reference
* ------------------------------------------------------------------------------
xbias  vdda 0 pd pdb ib_cv ib_det ib_ref bias_cmp bias
xlbiasc bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcv   ib_cv ib_cv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Detectors at Vp = 0.1 V and 0.4 V with the 8 pF load
* ------------------------------------------------------------------------------
vin1   in1src 0 sin({vcm} 0.1 {fprobe})
rin1   in1src in1 100
xdet1  vdda1 0 ib_det pd pdb park parkb vcm in1 det1 detector
cload1 det1 vcm 8p

vin4   in4src 0 sin({vcm} 0.4 {fprobe})
rin4   in4src in4 100
xdet4  vdda 0 ib_ref pd pdb park parkb vcm in4 det4 detector
cload4 det4 vcm 8p

.save v(det1) v(det4) v(vcm) i(vdda1)
.tran 20n 150u 0 20n

.control
run
let out1 = v(det1) - v(vcm)
let out4 = v(det4) - v(vcm)
let idd1 = -i(vdda1)

* Averages over the last two probe periods, ripple as half the peak-to-peak
meas tran avg1 avg out1 from=130u to=150u
meas tran avg4 avg out4 from=130u to=150u
meas tran max4 max out4 from=140u to=150u
meas tran min4 min out4 from=140u to=150u
meas tran max1 max out1 from=140u to=150u
meas tran min1 min out1 from=140u to=150u
meas tran iavg avg idd1 from=130u to=150u

let ideal = 1.5*2/pi
let vdet_01_mv = avg1*1e3
let vdet_04_mv = avg4*1e3
let slope = (avg4 - avg1)/0.3
let offset_mv = (avg1 - slope*0.1)*1e3
let gain_error_pct = (slope/ideal - 1)*100
let ripple1 = (max1 - min1)/2/avg1*100
let ripple4 = (max4 - min4)/2/avg4*100
let ripple_pct = max(ripple1, ripple4)
let supply_ua = iavg*1e6
echo "vdet_01_mv = $&vdet_01_mv"
echo "vdet_04_mv = $&vdet_04_mv"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "ripple_pct = $&ripple_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
