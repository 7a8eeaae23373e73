* ==============================================================================
* passives.sp    Poly resistors and MIM capacitors of the model's equations
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Devices as drawn in the cells
* ------------------------------------------------------------------------------
* Rf and Cf of the C/V converter, the summing stage's 200 kOhm unit and 2.5 pF,
* the ladder's 125 kOhm, 32 pF and 600 kOhm, and the 8 pF hold capacitor that
* loads VDET. Each resistor sits at 1 V, each capacitor is read from its
* current at 100 kHz.
vrf    rf   0 1
xrf    rf   0 0 sky130_fd_pr__res_high_po w=0.35 l=3308
vrl1   rl1  0 1
xrl1   rl1  0 0 sky130_fd_pr__res_high_po w=0.35 l=119.6
vrl2   rl2  0 1
xrl2   rl2  0 0 sky130_fd_pr__res_high_po w=0.35 l=601.2
vrsu   rsu  0 1
xrsu   rsu  0 0 sky130_fd_pr__res_high_po w=0.35 l=199

vcf    cf   0 0 ac 1
xcf1   cf   0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2   cf   0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vcl1   cl1  0 0 ac 1
xcl1   cl1  0 sky130_fd_pr__cap_mim_m3_1 w=126.5 l=126.5
vcs    cs   0 0 ac 1
xcs    cs   0 sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
vch    ch   0 0 ac 1
xch    ch   0 sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25

.control
op
let rf_mohm  = 1/abs(i(vrf))/1e6
let rl1_kohm = 1/abs(i(vrl1))/1e3
let rl2_kohm = 1/abs(i(vrl2))/1e3
let rsum_kohm = 1/abs(i(vrsu))/1e3
echo "rf_mohm = $&rf_mohm"
echo "rl1_kohm = $&rl1_kohm"
echo "rl2_kohm = $&rl2_kohm"
echo "rsum_kohm = $&rsum_kohm"
ac lin 1 100k 100k
let cf_pf    = mag(i(vcf))/(2*pi*100k)*1e12
let cl1_pf   = mag(i(vcl1))/(2*pi*100k)*1e12
let cs_pf    = mag(i(vcs))/(2*pi*100k)*1e12
let cload_pf = mag(i(vch))/(2*pi*100k)*1e12
echo "cf_pf = $&cf_pf"
echo "cl1_pf = $&cl1_pf"
echo "cs_pf = $&cs_pf"
echo "cload_pf = $&cload_pf"
.endc
.end
