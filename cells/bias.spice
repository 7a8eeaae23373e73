* ==============================================================================
* bias.spice    Beta-multiplier bias with start-up and power-down
* ==============================================================================

.subckt bias VDDA VSS PD PDB IB_CV IB_DET IB_REF IB_CMP

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* 2 uA per branch, set by RS with a 1:4 pair, so gm follows 1/RS over corners
xmn1  nb  nb  VSS VSS sky130_fd_pr__nfet_01v8  w=2  l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2  pb  nb  src VSS sky130_fd_pr__nfet_01v8  w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs   src VSS VSS sky130_fd_pr__res_high_po    w=1  l=RS_L
xmp1  nb  pb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2  pb  pb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Outputs, sourced into each block's NMOS diode
* ------------------------------------------------------------------------------
xmocv  IB_CV  pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmodet IB_DET pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoref IB_REF pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA for the comparator's preamplifier
xmocmp IB_CMP pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Weak pull-up: about 0.1 uA, switched off in power-down
xmsu   st  PD  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Low-Vt kill device: a standard one stays off at nb = 0.54 V at ss_cold, and
* the injector then holds the core in a 50 nA state.
xmsk   st  nb  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* Weak injector, too weak to hold a false operating point of its own
xmsi   pb  st  nb   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmpdp  pb  PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn  nb  PD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpds  st  PD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cwpb  pb  VSS 20f
cwnb  nb  VSS 10f

.param RS_L = 112
.ends bias
