* ==============================================================================
* comparator.spice    StrongARM latch with NAND output latch
* ==============================================================================

.subckt comparator VDDA VSS IB PD CLK INP INN Q

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The top plate is held only through the array's switches, so at the latch's
* nanosecond scale it is far softer than the replica. The preamplifier keeps
* the latch's kickback off both inputs, and its gain of about 4 divides the
* latch's own offset.
xmib  IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt  ptail IB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd  IB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1  pa1  INP  ptail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2  pa2  INN  ptail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 300 kOhm loads, 150 mV drop at 0.5 uA, about 4 ns with the latch's gates
xrl1  VDDA pa1 VSS sky130_fd_pr__res_high_po w=0.35 l=320
xrl2  VDDA pa2 VSS sky130_fd_pr__res_high_po w=0.35 l=320

* ------------------------------------------------------------------------------
* Latch input pair and tail
* ------------------------------------------------------------------------------
* The preamplifier inverts, so PA2 drives the side that sets Q. Small pair,
* because its kickback lands on PA1 and PA2.
* Long tail: at l = 0.15 its off-state leakage at ff_hot reached 110 nA in power-down
xmt   tail CLK VSS  VSS sky130_fd_pr__nfet_01v8     w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1  x1   pa2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2  x2   pa1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
xmn1  outa outb x1   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2  outb outa x2   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1  outa outb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2  outb outa VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* Internal nodes are reset too, so no charge is left from the last decision
xmr1  outa CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr2  outb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr3  x1   CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr4  x2   CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Inverters keep the latch's state-dependent gate load off OUTA and OUTB,
* which otherwise gives a hysteresis of tens of uV toward the last decision.
* High-Vt PMOS, because these gates hold their state through power-down.
xmap  seta outa VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xman  seta outa VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp  setb outb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbn  setb outb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch: SETA high (INP above INN) sets Q, both low in reset
xmqp1 qp1  setb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqp2 Q    qb   qp1  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqn1 Q    setb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqn2 Q    qb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbp1 qbp1 seta VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbp2 qb   Q    qbp1 VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbn1 qb   seta VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbn2 qb   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
cwa   outa VSS 3f
cwb   outb VSS 3f
cwq   Q    VSS 5f
cwp1  pa1  VSS 3f
cwp2  pa2  VSS 3f

.ends comparator
