* ==============================================================================
* cv.spice    C/V converter with sensor and park switches
* ==============================================================================

.subckt cv VDDA VSS IB PD PDB PARK PARKB VCM E1 E2 TOT TOTB C1 C1B VCV

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* 2 uA in, 6 uA tail and about 24 uA sink, long L for output resistance.
* xmib and xmtail are drawn as 4 um fingers, and the extracted tail carries
* 6.0 uA. The single w=12 device here falls in another model bin and gives 6.4.
xmib   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8    ad=1.16  as=1.16  pd=8.58   ps=8.58
xmtail tail  IB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=12  l=8    ad=3.48  as=3.48  pd=24.58  ps=24.58
xmsink VCV   IB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=44  l=8    ad=12.76 as=12.76 pd=88.58  ps=88.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Pair in weak inversion, VCM side drives n1 so that E1 is the inverting input.
* Drawn as four 3.5 um fingers each in common centroid, with tied end dummies.
xm1    n1    VCM   tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=14  l=5    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm2    mir   E1    tail  VSS   sky130_fd_pr__nfet_01v8_lvt w=14  l=5    ad=4.06  as=4.06  pd=28.58  ps=28.58
* Low-Vt mirror in weak inversion keeps the pair out of triode at 1.62 V.
* Drawn as four 10 um fingers each in common centroid, with tied end dummies.
xm3    mir   mir   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=40  l=4    ad=11.6  as=11.6  pd=80.58  ps=80.58
xm4    n1    mir   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=40  l=4    ad=11.6  as=11.6  pd=80.58  ps=80.58

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* Standard-Vt output device on purpose. Its low gds holds the DC gain near
* 70 dB against the 100 kOhm detector load, where a low-Vt device loses about
* 6 dB. The mismatch in VSG against the mirror costs a systematic offset of a
* few mV, and at ss_cold leaves xm1 with only about 0.2 V of VDS.
xm5    VCV   n1    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=100 l=0.5  ad=29.0  as=29.0  pd=200.58 ps=200.58
* Top plate on n1
xcc    n1    nz    sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* About 33 kOhm, zero placed below the loop crossover for phase lead, drawn
* as four segments of 25 um
xrz    nz    VCV   VSS   sky130_fd_pr__res_high_po w=1    l=RZ_L

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* Cf of 10 pF, top plate on the virtual ground
xcf1   E1    VCV   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2   E1    VCV   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Rf of 3.3 MOhm at tt (3.0 at ff_hot), RfCf of 33 us at tt, drawn under Cf
* as 80 segments of 41.35 um
xrf1   E1    rf1   VSS   sky130_fd_pr__res_high_po w=0.35 l=RF_L
xrf2   rf1   rf2   VSS   sky130_fd_pr__res_high_po w=0.35 l=RF_L
xrf3   rf2   rf3   VSS   sky130_fd_pr__res_high_po w=0.35 l=RF_L
xrf4   rf3   VCV   VSS   sky130_fd_pr__res_high_po w=0.35 l=RF_L

* ------------------------------------------------------------------------------
* Sensor switches
* ------------------------------------------------------------------------------
* s_tot, E2 to E1: Ron 0.91 kOhm or less at ss_cold over 0.85 to 0.95 V
xstn   E2    TOT   E1    VSS   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58
xstp   E2    TOTB  E1    VDDA  sky130_fd_pr__pfet_01v8_lvt w=24  l=0.35 ad=6.96  as=6.96  pd=48.58  ps=48.58
* s_c1, E2 to VCM: Ron 2.9 kOhm or less at ss_cold over 0.85 to 0.95 V
xscn   E2    C1    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xscp   E2    C1B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Park and power-down
* ------------------------------------------------------------------------------
* E1 park: Ron 7.5 kOhm or less at ss_cold
xpen   E1    PARK  VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
xpep   E1    PARKB VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58
* VCV park: Ron 2.1 kOhm or less at ss_cold. While PARK holds after PD falls, the
* op-amp pulls VCV against this switch, and that voltage is left on Cf.
xpvn   VCV   PARK  VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xpvp   VCV   PARKB VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 ad=3.48  as=3.48  pd=24.58  ps=24.58
xpdib  IB    PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdmir mir   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdn1  n1    PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

.param RZ_L = 100
.param RF_L = 827
.ends cv
