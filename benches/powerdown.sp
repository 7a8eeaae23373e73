* ==============================================================================
* powerdown.sp    Macro put to sleep from conversion, clock stopped
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/cv.spice
.include cells/detector.spice
.include cells/refhold.spice
.include cells/sar_dac.spice
.include cells/comparator.spice
.include cells/orodic.spice
.include benches/orodic_ctrl.spice
.param x = 0.5

* ------------------------------------------------------------------------------
* Supplies, VCM, sensor and probe
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vcm    vcmsrc 0 0.9
rcm    vcmsrc vcm 100
vprobe probesrc 0 sin(0.9 0.5 100k 0 0 90)
rprobe probesrc probe 50
csen1  probe e1 {3p/(1+x)}
csen2  probe e2 {3p/(1-x)}
cpar1  e1 0 10p
cpar2  e2 0 10p

* ------------------------------------------------------------------------------
* Clock, reset and power-down
* ------------------------------------------------------------------------------
* The macro converts from 10 us. At 40 us PD rises and the clock stops with
* it, so power-down must take effect without a clock edge.
vclkon clkraw 0 pulse(0 {vdd} 624n 2n 2n 310.5n 625n)
bclk   clkgate 0 v = time < 40u ? v(clkraw) : 0
rclk   clkgate clk 50
vrst   rstsrc 0 pwl(0 0 2u 0 2.002u {vdd})
rrst   rstsrc rst_n 50
vpd    pdsrc 0 pwl(0 {vdd} 9u {vdd} 9.002u 0 40u 0 40.002u {vdd})
rpd    pdsrc pd 50

xdut   vdda vddd 0 vcm e1 e2 clk rst_n pd
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid orodic

.save i(vdda) i(vcm) i(vddd)
.tran 20n 80u

.control
run
* whole probe periods, so the probe's charge into VCM averages out
meas tran ia avg i(vdda) from=60u to=80u
meas tran im avg i(vcm)  from=60u to=80u
meas tran iact avg i(vdda) from=30u to=40u
let vdda_na = -ia*1e9
let vcm_na = -im*1e9
let supply_na = vdda_na + abs(vcm_na)
let active_ua = -iact*1e6
echo "vdda_na = $&vdda_na"
echo "vcm_na = $&vcm_na"
echo "supply_na = $&supply_na"
echo "active_vdda_ua = $&active_ua"
.endc
.end
