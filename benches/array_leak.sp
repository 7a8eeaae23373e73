* ==============================================================================
* array_leak.sp    Array's off sample switches loading VDET
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sar_dac.spice

.param vcm  = 0.9
.param vdet = 1.28

* ------------------------------------------------------------------------------
* Supplies and the array held as in the total phase
* ------------------------------------------------------------------------------
* Sample switches off, bottom plates on VCM, reference switches off and the
* top plate on VCM. VDET sits at the largest level above VCM that the chain
* reaches, where the off switches see the most drain voltage.
vdda   vdda 0 {vdd}
vvcm   vcmsrc 0 {vcm}
rvcm   vcmsrc vcm 100
vvref  vref 0 {vdet}
vdet   vdet 0 {vdet}

vsamp  samp  0 0
vsampb sampb 0 {vdd}
vtops  tops  0 {vdd}
vtopsb topsb 0 0
vref   refb  0 {vdd}
vcmt   cmt   0 {vdd}
vcmb   cmb   0 0

xdut   vdda 0 vdet vref vcm top topr samp sampb tops topsb
+      refb refb refb refb refb refb refb refb refb refb
+      cmt cmt cmt cmt cmt cmt cmt cmt cmt cmt
+      cmb cmb cmb cmb cmb cmb cmb cmb cmb cmb
+      sar_dac

.save i(vdet)
.tran 10n 4u

.control
run
* A current drawn out of VDET is positive: it is the sag direction
meas tran ileak avg i(vdet) from=3u to=4u
let leak_na = -ileak*1e9
echo "leak_na = $&leak_na"
.endc
.end
