* ==============================================================================
* detector.spice    Precision full-wave rectifier and RC^2 low-pass
* ==============================================================================

.subckt detector VDDA VSS IB PD PDB PARK PARKB VCM VIN VDET
xcore VDDA VSS IB PD PDB PARK PARKB VCM VIN VDET nhalf nhalf nsum nsum phalf detector_core
.ends detector

* Core with the inverting gates of both op-amps on their own pins (GH, GS), so
* a loop-gain testbench can break each loop there without touching the circuit.
.subckt detector_core VDDA VSS IB PD PDB PARK PARKB VCM VIN VDET NH GH NS GS PH

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 2 uA reference from the bias cell, 1 uA per unit of w=1 l=2 below
xmib   IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibpd IB   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Half-wave stage
* ------------------------------------------------------------------------------
xah   VDDA VSS IB PDB GH VCM PH QH detector_halfwave_amp

* Input and feedback resistors, 200k units
xr1a  VIN  r1ab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1b  r1ab r1bc VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1c  r1bc r1cd VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1d  r1cd NH   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr2a  NH   r2ab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr2b  r2ab HW   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xcr2  NH   HW   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Rectifying diodes, pre-biased by the output stack. The clamp bulk is on VDDA
* because its body effect lowers the current both diodes carry at the crossover.
xdcl  NH   NH   PH   VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdlo  HW   HW   QH   VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Summing stage, gain 1.5 from VIN and 6 from the half-wave output
* ------------------------------------------------------------------------------
xas   VDDA VSS IB PDB GS VCM SUM detector_sum_amp

xraa  VIN  raab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrab  raab rabc VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrac  rabc racd VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrad  racd NS   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrb   HW   NS   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrfa  SUM  rfab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrfb  rfab rfbc VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrfc  rfbc rfcd VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrfd  rfcd rfde VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrfe  rfde rfef VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrff  rfef NS   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xcrf  SUM  NS   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* RC^2 low-pass
* ------------------------------------------------------------------------------
xrl1  SUM  FIL  VSS sky130_fd_pr__res_high_po w=0.35 l=239.2
xcl1  FIL  VSS  sky130_fd_pr__cap_mim_m3_1 w=126.5 l=126.5
xrl2  FIL  VDET VSS sky130_fd_pr__res_high_po w=0.35 l=1002

* ------------------------------------------------------------------------------
* Park switches
* ------------------------------------------------------------------------------
* Low-Vt gates, at most 12 kOhm at ss_cold from VCM to VCM+0.4 V
xpfn  FIL  PARK  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfp  FIL  PARKB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn  VDET PARK  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp  VDET PARKB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cwnh   NH   VSS 5f
cwns   NS   VSS 5f
cwhw   HW   VSS 10f
cwsum  SUM  VSS 10f
cwfil  FIL  VSS 20f
cwdet  VDET VSS 30f
cwib   IB   VSS 30f

.ends detector_core

* ==============================================================================
* Half-wave op-amp with the diode pre-bias stack in its output stage
* ==============================================================================
.subckt detector_halfwave_amp VDDA VSS NB PDB INM INP P Q

* Input pair and mirror, 2 uA per side
xm1   d1   INM  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2   x    INP  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3   d1   d1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4   x    d1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5   tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage, 4 uA through the stack at the crossover
* CS at twice the mirror's w/l, so its VSG matches at 4 uA
xm6a  P    x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b  P    x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7   Q    NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Stack P-Q sets the diode pre-bias. RS trims the output offset to zero at tt,
* with a longer RS moving it positive.
xms   o    o    P    P    sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrs   o    Q    VSS  sky130_fd_pr__res_high_po w=0.35 l=7

* Miller compensation
xcc   ccm  x    sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* RZ of about 50 kOhm places the zero below the stack pole
xrz   P    ccm  VSS sky130_fd_pr__res_high_po w=0.35 l=50

* Power-down
xpd1  d1   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2  x    PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
cwx   x    VSS 5f
cwp   P    VSS 10f
cwq   Q    VSS 10f

.ends detector_halfwave_amp

* ==============================================================================
* Summing op-amp
* ==============================================================================
.subckt detector_sum_amp VDDA VSS NB PDB INM INP OUT

* Input pair and mirror, 1 uA per side
xm1   d1   INM  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2   x    INP  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3   d1   d1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4   x    d1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5   tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output stage, 4 uA
* CS at four times the mirror's w/l, so its VSG matches at 4 uA
xm6a  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6d  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7   OUT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.8 l=2 ad=1.1 as=1.1 pd=8.18 ps=8.18

* Miller compensation
xcc   ccm  x    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz   OUT  ccm  VSS sky130_fd_pr__res_high_po w=0.35 l=8.35

* Power-down
xpd1  d1   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2  x    PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
cwx   x    VSS 5f
cwo   OUT  VSS 10f

.ends detector_sum_amp
