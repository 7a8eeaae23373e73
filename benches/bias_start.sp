* ==============================================================================
* bias_start.sp    Bias start-up from PD release and supply ramp
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice

* ------------------------------------------------------------------------------
* PD release at 2 us, supply steady
* ------------------------------------------------------------------------------
vdda1  vdda1 0 {vdd}
vpd    pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd    pdsrc pd1 50
vpdb   pdbsrc 0 pwl(0 0 2u 0 2.002u {vdd})
rpdb   pdbsrc pdb1 50
xbias1 vdda1 0 pd1 pdb1 a1 b1 c1 bias1_cmp bias
xlbias1c bias1_cmp bias1_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsa1   a1 a1s 0
xla1   a1s a1s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb1   b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1   c1 c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Supply ramp of 10 us from 2 us, PD low
* ------------------------------------------------------------------------------
vdda2  vdda2s 0 pwl(0 0 2u 0 12u {vdd})
rdda2  vdda2s vdda2 1
xbias2 vdda2 0 0 vdda2 a2 b2 c2 bias2_cmp bias
xlbias2c bias2_cmp bias2_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsa2   a2 a2s 0
xla2   a2s a2s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2   b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc2   c2 c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vsa1) i(vsa2) i(vdda1)
.tran 20n 60u

.control
run
meas tran ifin1 find i(vsa1) at=58u
meas tran ifin2 find i(vsa2) at=58u
let target1 = 0.9*ifin1
let target2 = 0.9*ifin2
meas tran t1 when i(vsa1)=target1 rise=1
meas tran t2 when i(vsa2)=target2 rise=1
let start1 = (t1 - 2u)*1e6
let start2 = (t2 - 2u)*1e6
let start_us = max(start1, start2)
print start1 start2 ifin1
echo "start_us = $&start_us"
let ib_min_ua = min(ifin1, ifin2)*1e6
let ib_max_ua = max(ifin1, ifin2)*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
let ib = -i(vdda1)
meas tran itot find ib at=58u
let supply_ua = itot*1e6
echo "bias_total_ua = $&supply_ua"
.endc
.end
