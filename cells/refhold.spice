* ==============================================================================
* refhold.spice    Reference sample-and-hold with unity-gain buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Buffer op-amp
* ------------------------------------------------------------------------------
.subckt refbuf VDDA VSS IB PD PDB INP INN OUT

* Bias, 2 uA diode, 2 uA tail, 10 uA sink
* Unit fingers of w=2 l=4 keep the sink ratio exact
xmbd   IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
xmtail tail IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
xmsink OUT  IB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=10   l=4    nf=5  ad=1.74 as=1.74 pd=13.74 ps=13.74

* Input pair and mirror
* Long low-Vt pair in weak inversion for gain, low-Vt mirror for the 1.35 V input
xmin   mir  INN  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=4    nf=2  ad=2.32 as=4.64 pd=17.16 ps=34.32
xmip   o1   INP  tail VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=4    nf=2  ad=2.32 as=4.64 pd=17.16 ps=34.32
xmmd   mir  mir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16
xmmo   o1   mir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16

* Output stage
* Ten mirror fingers at 10x the current, so o1 sits at the mirror voltage
* and the systematic offset stays below 0.1 mV
xmout  OUT  o1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=80   l=2    nf=20 ad=11.6 as=11.6 pd=100.6 ps=100.6

* Miller compensation, 3 pF with about 15 kOhm
xrz    o1   cz   VSS       sky130_fd_pr__res_high_po   w=0.69 l=30
xcc    cz   OUT            sky130_fd_pr__cap_mim_m3_1  w=38.7 l=38.7

* Power-down
xpdib  IB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdmir mir  PDB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdo1  o1   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* Wire loads
cwo1   o1   VSS  5f
cwmir  mir  VSS  5f
cwtail tail VSS  5f
cwout  OUT  VSS  30f
cwccb  OUT  VSS  60f
.ends refbuf

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
.subckt refhold VDDA VSS IB PD PDB PARK PARKB VCM VDET TRK TRKB VREF

* Track switch, Ron at most 30 kOhm at ss_cold over 0.9 to 1.3 V
* Minimum gates keep the injected charge near 1 fC against the 8 pF hold
xtrn   VDET TRK   hold VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrp   VDET TRKB  hold VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Half-size dummies
xdmn   hold TRKB  hold VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdmp   hold TRK   hold VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Park switch, Ron at most 80 kOhm at ss_cold at VCM
xpkn   hold PARK  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xpkp   hold PARKB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold capacitor, 8 pF to VCM with the top plate on the hold node
xch    hold VCM             sky130_fd_pr__cap_mim_m3_1  w=63.25 l=63.25

* Buffer
xbuf   VDDA VSS IB PD PDB hold VREF VREF refbuf

* Wire loads
cwhold hold VSS  10f
cwdet  VDET VSS  10f
cwvref VREF VSS  30f
cwchb  VCM  VSS  160f
.ends refhold
