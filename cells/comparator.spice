* ==============================================================================
* comparator.spice    Two-stage offset-stored preamplifier and StrongARM latch
* ==============================================================================

.subckt comparator VDDA VSS IB PD VCM CLK AZ1 AZ1B AZ2 AZ2B INP INN Q

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 1 uA diode, 2 uA tail for each stage, unit devices of w=2 l=2
xmib   IB    IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1a  tail1 IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1b  tail1 IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2a  tail2 IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2b  tail2 IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd   IB    PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Preamplifier stage 1
* ------------------------------------------------------------------------------
* Gain of about 11 in weak inversion, 390 kOhm loads. Its offset is stored on
* C1, so the pair is sized for a small gate load on the top plate.
xm1p   d1m   INP  tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n   d1p   INN  tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1p   VDDA  d1p  VSS       sky130_fd_pr__res_high_po   w=0.35 l=410
xr1m   VDDA  d1m  VSS       sky130_fd_pr__res_high_po   w=0.35 l=410

* Output offset storage, 200 fF against about 20 fF on each stage 2 gate
* The storage switches are NMOS only, 0.65 MOhm at ss_cold at VCM. The far
* plates swing about 0.55 V either way of VCM while a stage is overdriven, and
* a low-Vt PMOS, whose gate is then only 0.15 V above the plate at 1.62 V,
* leaked enough at 85 C to move the stored offset by tens of mV. The dummies
* on AZ1B take back about half of the switches' charge.
xc1p   g2p   d1p            sky130_fd_pr__cap_mim_m3_1  w=10   l=10
xc1m   g2m   d1m            sky130_fd_pr__cap_mim_m3_1  w=10   l=10
xa1p   g2p   AZ1  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1m   g2m   AZ1  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1p   g2p   AZ1B g2p  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1m   g2m   AZ1B g2m  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Preamplifier stage 2
* ------------------------------------------------------------------------------
* Gain of about 14, 490 kOhm loads
xm2p   d2m   g2p  tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2m   d2p   g2m  tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p   VDDA  d2p  VSS       sky130_fd_pr__res_high_po   w=0.35 l=520
xr2m   VDDA  d2m  VSS       sky130_fd_pr__res_high_po   w=0.35 l=520

xc2p   g3p   d2p            sky130_fd_pr__cap_mim_m3_1  w=10   l=10
xc2m   g3m   d2m            sky130_fd_pr__cap_mim_m3_1  w=10   l=10
xa2p   g3p   AZ2  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2m   g3m   AZ2  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2p   g3p   AZ2B g3p  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2m   g3m   AZ2B g3m  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Storage nodes held at VCM in PD, so that they have a DC path while AZ1 and
* AZ2 are low
xk2p   g2p   PD   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2m   g2m   PD   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3p   g3p   PD   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3m   g3m   PD   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* Its offset reaches the input divided by the preamplifier's gain of about
* 100, so its pair of 1 um^2 (7.7 mV) is sized for speed and for its kickback.
* The tail is long because at l = 0.15 its off-state leakage at ff_hot reached
* 110 nA in PD.
xmt    tail  CLK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1   x1    g3p  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2   x2    g3m  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1   outa  outb x1   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2   outb  outa x2   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1   outa  outb VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2   outb  outa VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset of the outputs and of the internal nodes
xmr1   outa  CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr2   outb  CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr3   x1    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr4   x2    CLK  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Inverters keep the latch's state-dependent gate load off OUTA and OUTB,
* which otherwise gives a hysteresis toward the last decision. High-Vt PMOS,
* because these gates hold their state through PD.
xmap   seta  outa VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xman   seta  outa VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp   setb  outb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbn   setb  outb VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch: SETA high (INP above INN) sets Q, both low in reset. PD is a
* third input of Q's gate, because the latch is bistable with both set inputs
* low and would otherwise leave Q undefined in PD.
xmqp0  qp0   PD   VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqp1  qp1   setb qp0  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqp2  Q     qb   qp1  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqn0  Q     PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqn1  Q     setb VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqn2  Q     qb   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp1  qbp1  seta VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbp2  qb    Q    qbp1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbn1  qb    seta VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbn2  qb    Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwt1   tail1 VSS 3f
cwt2   tail2 VSS 3f
cwd1p  d1p   VSS 8f
cwd1m  d1m   VSS 8f
cwd2p  d2p   VSS 8f
cwd2m  d2m   VSS 8f
cwg2p  g2p   VSS 5f
cwg2m  g2m   VSS 5f
cwg3p  g3p   VSS 5f
cwg3m  g3m   VSS 5f
cwa    outa  VSS 3f
cwb    outb  VSS 3f
cwq    Q     VSS 5f

.ends comparator
