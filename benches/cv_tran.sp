* ==============================================================================
* cv_tran.sp    C/V amplitudes in the total and C1 phases
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cv.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddcv  vddcv  0 {vdd}
vpd    pdsrc  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd    pdsrc  pd 50
vpdb   pdbsrc 0 pwl(0 0 1u 0 1.002u {vdd})
rpdb   pdbsrc pdb 50
xbias  vdda 0 pd pdb ib_cv ib_det ib_ref bias_cmp bias
xlbiasc bias_cmp bias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib    ib_cv  ib 0
xldet  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Phase control
* ------------------------------------------------------------------------------
* Park released at 10 us. The total phase ends at the probe zero crossing
* at 40 us, and s_c1 closes 5 ns after s_tot opens.
vpark  parksrc  0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rpark  parksrc  park 50
vparkb parkbsrc 0 pwl(0 0 10u 0 10.002u {vdd})
rparkb parkbsrc parkb 50
vtot   totsrc   0 pwl(0 {vdd} 40u {vdd} 40.002u 0)
rtot   totsrc   tot 50
vtotb  totbsrc  0 pwl(0 0 40u 0 40.002u {vdd})
rtotb  totbsrc  totb 50
vc1    c1src    0 pwl(0 0 40.005u 0 40.007u {vdd})
rc1    c1src    c1 50
vc1b   c1bsrc   0 pwl(0 {vdd} 40.005u {vdd} 40.007u 0)
rc1b   c1bsrc   c1b 50

* ------------------------------------------------------------------------------
* VCM, probe and sensor at x = +0.5
* ------------------------------------------------------------------------------
vvcm   vcmsrc 0 0.9
rvcm   vcmsrc vcm 100
vprb   prbsrc 0 sin(0.9 0.5 100k)
rprb   prbsrc prb 50
csen1  prb e1 2p
csen2  prb c2 6p
vmc2   c2 e2 0
cpin1  e1  0  10p
cpin2  p2  0  10p
vmp2   e2 p2 0

* ------------------------------------------------------------------------------
* C/V and detector input
* ------------------------------------------------------------------------------
xcv    vddcv 0 ib pd pdb park parkb vcm e1 e2 tot totb c1 c1b vcv cv
vdetg  detg 0 0.9
rdet   vcv detg 100k
cdet   vcv 0 1p

.save v(vcv) v(e1) v(e2) i(vmc2) i(vmp2) i(vddcv) i(vib)
.options reltol=1e-4 method=gear
.tran 10n 72u 0 10n

.control
run

* ------------------------------------------------------------------------------
* Amplitudes
* ------------------------------------------------------------------------------
* Two maxima around one minimum cancel a linear drift of the DC restore
meas tran tot_max1 max v(vcv) from=25u to=30u
meas tran tot_min  min v(vcv) from=30u to=35u
meas tran tot_max2 max v(vcv) from=35u to=40u
meas tran c1_max1  max v(vcv) from=55u to=60u
meas tran c1_min   min v(vcv) from=60u to=65u
meas tran c1_max2  max v(vcv) from=65u to=70u
let amp_tot = (tot_max1 + tot_max2 - 2*tot_min)/4
let amp_c1  = (c1_max1 + c1_max2 - 2*c1_min)/4
let amp_tot_mv = amp_tot*1e3
let amp_c1_mv = amp_c1*1e3
let ratio_error_lsb = 1024*(amp_c1/amp_tot - 2/(2+6))
echo "amp_tot_mv = $&amp_tot_mv"
echo "amp_c1_mv = $&amp_c1_mv"
echo "ratio_error_lsb = $&ratio_error_lsb"

* ------------------------------------------------------------------------------
* s_tot resistance and supply current in the total phase
* ------------------------------------------------------------------------------
let vsw = v(e2) - v(e1)
let isw = i(vmc2) - i(vmp2)
meas tran vsw_max max vsw from=30u to=40u
meas tran vsw_min min vsw from=30u to=40u
meas tran isw_max max isw from=30u to=40u
meas tran isw_min min isw from=30u to=40u
let ron_tot_ohm = (vsw_max - vsw_min)/(isw_max - isw_min)
echo "ron_tot_ohm = $&ron_tot_ohm"
let iblock = -i(vddcv) + i(vib)
meas tran iblock_avg avg iblock from=30u to=40u
let supply_ua = iblock_avg*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
