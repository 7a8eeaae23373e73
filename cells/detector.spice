* ==============================================================================
* detector.spice    Chopped precision full-wave rectifier and RC^2 low-pass
* ==============================================================================

.subckt detector VDDA VSS IB PD PDB PARK PARKB VCM CHOP CHOPB VIN VDET
xcore VDDA VSS IB PD PDB PARK PARKB VCM CHOP CHOPB VIN VDET nh nh ns ns ph
+ detector_core
.ends detector

* The inverting gates of both op-amps are on their own pins (GH, GS), so a
* loop-gain testbench can break each loop there without touching the circuit.
.subckt detector_core VDDA VSS IB PD PDB PARK PARKB VCM CHOP CHOPB VIN VDET
+ NH GH NS GS PH

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 2 uA from the bias cell, 1 uA per w=4 l=8 unit in every tail and sink
xmib1  IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib2  IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmibpd IB   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Half-wave stage, gain 0.5
* ------------------------------------------------------------------------------
xah   VDDA VSS IB PDB CHOP CHOPB GH VCM PH QH detector_halfwave_amp

* Input and feedback resistors, 200k units
xr1a  VIN  r1ab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1b  r1ab r1bc VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1c  r1bc r1cd VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr1d  r1cd NH   VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr2a  NH   r2ab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xr2b  r2ab HW   VSS sky130_fd_pr__res_high_po w=0.35 l=199
* Lead across R2 for the diode-to-HW loop
xc2   NH   HW   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Output to NH path that lifts the clamp loop's margin by about 19 degrees.
* Every fF here adds to the crossover loss, so it is kept small.
xc3   PH   NH   sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Rectifying diodes, pre-biased by the stack in the output stage
* Clamp: short L for its low threshold
xdcl  NC   NC   PH   VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
* The clamp's transconductance grows with its current, and at its 0.5 uA peak
* alone it would take the clamp loop's feedback factor near one. 200k in series
* bounds it as R2 bounds the rectifier's loop, and costs 0.1 V of PH's swing:
* PH stays 0.09 V from VDDA at ss_cold.
xrcl  NC   NH   VSS sky130_fd_pr__res_high_po w=0.35 l=199
* Rectifier: carries 1.5 uA at 0.4 V with QH at 0.12 V at ss_cold
xdre  HW   HW   QH   VSS  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Summing stage, gain 1.5 from VIN and 6 from the half-wave output
* ------------------------------------------------------------------------------
xas   VDDA VSS IB PDB CHOP CHOPB GS VCM SUM detector_sum_amp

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
xcf   SUM  NS   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Lossy integrator: 2.5 pF through 400k across Rf, a pole at 4 us and a zero at
* 1 us. SUM carries the mean and a third of the ripple, so it peaks 0.47 V
* above VCM instead of 0.6 V, and the ladder behind it can be fast. The 400k
* keeps the loop's feedback factor near 0.35 at high frequency.
xcs   NS   cs   sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xrsa  cs   rsab VSS sky130_fd_pr__res_high_po w=0.35 l=199
xrsb  rsab SUM  VSS sky130_fd_pr__res_high_po w=0.35 l=199

* ------------------------------------------------------------------------------
* RC^2 low-pass
* ------------------------------------------------------------------------------
* 120k and 32 pF, then 600k into the 8 pF load, behind the summing stage's
* pole: slowest pole 7.2 us at tt
xrl1  SUM  FIL  VSS sky130_fd_pr__res_high_po w=0.35 l=119.6
xcl1  FIL  VSS  sky130_fd_pr__cap_mim_m3_1 w=126.5 l=126.5
xrl2  FIL  VDET VSS sky130_fd_pr__res_high_po w=0.35 l=601.2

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
cwnc   NC   VSS 5f
cwns   NS   VSS 5f
cwhw   HW   VSS 10f
cwsum  SUM  VSS 10f
cwfil  FIL  VSS 20f
cwdet  VDET VSS 30f
cwib   IB   VSS 30f

.ends detector_core

* ==============================================================================
* Half-wave op-amp, chopped, with the diode pre-bias stack in its output stage
* ==============================================================================
.subckt detector_halfwave_amp VDDA VSS NB PDB CHOP CHOPB INM INP P Q

* Input chopper, CHOP high connects INM to the gate of m1
* 25 kOhm at ss_cold at 0.9 V, kept small for its injection into NH
xci1  g1   CHOPB INM  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci2  g2   CHOPB INP  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci3  g1   CHOP  INP  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci4  g2   CHOP  INM  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, 4 uA per side, 40 um2 each for 1.2 mV of pair offset
xm1   da   g1   tail VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2   db   g2   tail VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror, l=1.5 so that m6 at the same length and density stays fast
xm3   da   gm   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm4   db   gm   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Output chopper, CHOP high makes da the diode side and db the output.
* Transmission gates, because the mirror node moves from 0.88 V at ss_cold to
* 1.58 V at ff_hot; 61 kOhm at ss_cold, where only the PMOS conducts.
xco1n gm   CHOP  da   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xco1p gm   CHOPB da   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco2n x    CHOP  db   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xco2p x    CHOPB db   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco3n gm   CHOPB db   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xco3p gm   CHOP  db   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco4n x    CHOPB da   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xco4p x    CHOP  da   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Tail, 8 units
xmt1  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage, 4 uA: m6 is one mirror device at the mirror's current density
xm6   P    x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xms1  Q    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2  Q    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3  Q    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4  Q    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pre-bias stack from P to Q, one PMOS and one NMOS low-Vt diode carrying the
* 4 uA of the sink. It sets about 3 nA in the clamp at the crossover at tt,
* and the count of PMOS units centres the detector's offset over the corners.
* Each device has its body on its own source, so that the clamp (body on
* VDDA) and the rectifier (body on VSS) sit one body effect above it: the
* PMOS is drawn in its own n-well tied to P, and the NMOS in its own p-well
* over a deep n-well on VDDA.
xsp1  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp2  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp3  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp4  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp5  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp6  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp7  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp8  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp9  m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp10 m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp11 m    m    P    P    sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn1  m    m    Q    Q    sky130_fd_pr__nfet_01v8_lvt w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn2  m    m    Q    Q    sky130_fd_pr__nfet_01v8_lvt w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn3  m    m    Q    Q    sky130_fd_pr__nfet_01v8_lvt w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58

* Miller compensation, 0.51 pF and RZ of 95 kOhm: 50.7 degrees with the diode
* conducting at ss, 1.62 V, -40 C with passives low, where 0.31 pF gave 35.5
xcc   cz   x    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz   P    cz   VSS sky130_fd_pr__res_high_po w=0.35 l=95

* Power-down
xpd1  gm   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2  x    PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Wire loads, with the stack's n-well on P and its p-well on Q
cwg1  g1   VSS 5f
cwg2  g2   VSS 5f
cwda  da   VSS 5f
cwdb  db   VSS 5f
cwgm  gm   VSS 5f
cwx   x    VSS 5f
cwp   P    VSS 60f
cwq   Q    VSS 40f
cwm   m    VSS 2f

.ends detector_halfwave_amp

* ==============================================================================
* Summing op-amp, chopped
* ==============================================================================
.subckt detector_sum_amp VDDA VSS NB PDB CHOP CHOPB INM INP OUT

* Input chopper, 68 kOhm at ss_cold at 0.9 V against a 2 MHz loop
xci1  g1   CHOPB INM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xci2  g2   CHOPB INP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xci3  g1   CHOP  INP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xci4  g2   CHOP  INM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Input pair, 2 uA per side, l=6 for the first-stage gain
xm1   da   g1   tail VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2   db   g2   tail VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror, 100 um2, A1 of at least 156 at every corner
xm3   da   gm   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4   db   gm   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output chopper, minimum transmission gates against injection, 79 kOhm at
* ss_cold at 0.82 V
xco1n gm   CHOP  da   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco1p gm   CHOPB da   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco2n x    CHOP  db   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco2p x    CHOPB db   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco3n gm   CHOPB db   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco3p gm   CHOP  db   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco4n x    CHOPB da   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xco4p x    CHOP  da   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Tail, 4 units
xmt1  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4  tail NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage, 4 uA: two mirror devices at the mirror's current density
xm6a  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6b  OUT  x    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms1  OUT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2  OUT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3  OUT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4  OUT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, 0.8 pF against the integrator's feedback factor
xcc   cz   x    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrz   OUT  cz   VSS sky130_fd_pr__res_high_po w=0.35 l=80

* Power-down
xpd1  gm   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2  x    PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Wire loads
cwg1  g1   VSS 5f
cwg2  g2   VSS 5f
cwda  da   VSS 5f
cwdb  db   VSS 5f
cwgm  gm   VSS 5f
cwx   x    VSS 5f
cwo   OUT  VSS 10f

.ends detector_sum_amp
