* ==============================================================================
* chain.sp    Whole macro from PD release to the first code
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

* ------------------------------------------------------------------------------
* Supplies and VCM
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vcm    vcmsrc 0 0.9
rcm    vcmsrc vcm 100

* ------------------------------------------------------------------------------
* Sensor and probe
* ------------------------------------------------------------------------------
* The probe peaks at every multiple of 10 us, on a rising CLK edge.
vprobe probesrc 0 sin(0.9 0.5 100k 0 0 90)
rprobe probesrc probe 50
csen1  probe e1 {3p/(1+x)}
csen2  probe e2 {3p/(1-x)}
cpar1  e1 0 10p
cpar2  e2 0 10p

* ------------------------------------------------------------------------------
* Clock, reset and power-down
* ------------------------------------------------------------------------------
* PD falls at 9 us, in the clock period that ends two edges before the peak at
* 10 us, so frame count 0 lands on that peak.
vclk   clksrc 0 pulse(0 {vdd} 624n 2n 2n 310.5n 625n)
rclk   clksrc clk 50
vrst   rstsrc 0 pwl(0 0 2u 0 2.002u {vdd})
rrst   rstsrc rst_n 50
vpd    pdsrc 0 pwl(0 {vdd} 9u {vdd} 9.002u 0)
rpd    pdsrc pd 50

xdut   vdda vddd 0 vcm e1 e2 clk rst_n pd
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid orodic

.save v(pd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+     v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
+     v(xdut.vcv) v(xdut.vdet) v(xdut.vref) v(xdut.ib_cv)
.tran 10n 327u

.control
run
write chain.raw
.endc
.end
