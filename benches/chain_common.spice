* ==============================================================================
* chain_common.spice    Sensor, probe, supplies and macro of the chain benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Frame
* ------------------------------------------------------------------------------
* Frame count 0 falls on the probe peak at 10 us. The run stops a fifth of a
* clock after VALID falls at the end of count DONE.
.include benches/frame.spice
.param t_stop = {10u + (count_done + 1)*625n + 125n}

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
vclk   clksrc 0 pulse(0 {vdd} 624n 2n 2n 310.5n 625n)
rclk   clksrc clk 50
vrst   rstsrc 0 pwl(0 0 2u 0 2.002u {vdd})
rrst   rstsrc rst_n 50
rpd    pdsrc pd 50

xdut   vdda vddd 0 vcm e1 e2 clk rst_n pd
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid orodic

.save v(pd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+     v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
+     v(xdut.vcv) v(xdut.vdet) v(xdut.vref) v(xdut.ib_cv)
+     v(vcm) v(xdut.trk_t) v(xdut.tops_t) v(xdut.cmpclk_t)
