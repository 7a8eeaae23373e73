* ==============================================================================
* refhold.spice    Flip-around reference hold with Miller buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Buffer op-amp
* ------------------------------------------------------------------------------
.subckt refbuf VDDA VSS IB PD PDB INP INN OUT

* Bias, 2 uA diode, 4 uA tail, 8 uA sink, all in unit devices of w=2 l=4
xmbd   IB    IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmta   tail  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmtb   tail  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmsa   OUT   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmsb   OUT   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmsc   OUT   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmsd   OUT   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58

* Input pair and mirror
* Both inputs sit at VCM in track and in hold, so the pair needs no common-mode
* range. Its offset is cancelled by the flip, so the pair is sized for gain
* (l=2, 78 dB with the second stage at ss_cold) rather than for matching.
xmin   mir   INN  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=2    nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xmip   o1    INP  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=2    nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
* Standard-Vt mirror in weak inversion at l=1, which leaves the pair 0.15 V of
* drain-source voltage at ss_cold (0.07 V and 48 dB of loop gain at l=2)
xmmd   mir   mir  VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmo   o1    mir  VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage, four mirror units at four times the current so that o1 sits
* at the mirror's gate voltage
xmoa   OUT   o1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmob   OUT   o1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoc   OUT   o1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmod   OUT   o1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation, 1.5 pF with 15 kOhm
xrz    o1    cz   VSS       sky130_fd_pr__res_high_po   w=0.35 l=16
xcc    cz    OUT            sky130_fd_pr__cap_mim_m3_1  w=27.4 l=27.4

* Power-down
xpdib  IB    PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpdmir mir   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpdo1  o1    PDB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Wire loads
cwo1   o1    VSS  5f
cwmir  mir   VSS  5f
cwtail tail  VSS  5f
cwcz   cz    VSS  20f
cwout  OUT   VSS  20f
.ends refbuf

* ------------------------------------------------------------------------------
* Hold capacitor and switches
* ------------------------------------------------------------------------------
.subckt refhold_network VDDA VSS PARK PARKB VCM VDET TRK TRKB FLIP FLIPB VREF TOP

* Unity-gain switch, a T of low-Vt pairs, 43 kOhm at ss_cold at VCM
* The inner pair opens on TRK with both ends at VCM, so its charge does not
* depend on the signal, and the half-size dummies take most of it back. The
* outer pair and the clamp change on FLIP, a gate delay later, so that the
* middle node is still driven while the inner pair opens. In hold the clamp
* holds the middle node at VCM, because VREF is up to 0.45 V above the top
* plate and a single pair leaks through its PMOS at 1.62 V and 85 C.
xuon   VREF  FLIPB mid  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuop   VREF  FLIP  mid  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuin   mid   TRK   TOP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xuip   mid   TRKB  TOP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xucn   mid   FLIP  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xucp   mid   FLIPB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdmn   TOP   TRKB  TOP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdmp   TOP   TRK   TOP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bottom-plate switches, with standard-Vt PMOS because an off low-Vt PMOS,
* whose gate is only 0.3 V above the plate at 1.62 V, leaked 0.1 nA at 85 C
* into the detector's 1 MOhm. The low-Vt NMOS covers the low end.
* Bottom plate to VDET in track, 0.1 MOhm at 0.95 V and 3 kOhm at 1.28 V at
* ss_cold, small against the detector's 1 MOhm
xtkn   VDET  FLIPB BOT  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkp   VDET  FLIP  BOT  VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bottom plate to VREF in hold, 18 kOhm at 0.95 V and 0.4 kOhm at 1.28 V at
* ss_cold, which keeps its pole with the bottom plate near 40 MHz
xfln   VREF  FLIP  BOT  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflp   VREF  FLIPB BOT  VDDA sky130_fd_pr__pfet_01v8     w=24   l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Park, 60 kOhm at ss_cold at VCM on the top plate. The bottom plate's PMOS is
* standard-Vt for the same leakage as above, 0.9 MOhm with its NMOS, which
* still settles C_H in 0.1 ms of PD.
xptn   TOP   PARK  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xptp   TOP   PARKB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbn   BOT   PARK  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbp   BOT   PARKB VCM  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold capacitor, 8 pF, MIM top plate on the floating node
xch    TOP   BOT                 sky130_fd_pr__cap_mim_m3_1  w=63.25 l=63.25

* Wire loads, metal 3 bottom plate to substrate
cwtop  TOP   VSS  20f
cwmid  mid   VSS  5f
cwbot  BOT   VSS  160f
cwdet  VDET  VSS  10f
cwvref VREF  VSS  30f
.ends refhold_network

* ------------------------------------------------------------------------------
* Reference hold
* ------------------------------------------------------------------------------
.subckt refhold VDDA VSS IB PD PDB PARK PARKB VCM VDET TRK TRKB FLIP FLIPB VREF
xnet   VDDA VSS PARK PARKB VCM VDET TRK TRKB FLIP FLIPB VREF top refhold_network
xbuf   VDDA VSS IB PD PDB VCM top VREF refbuf
.ends refhold
