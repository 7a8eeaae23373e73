* ==============================================================================
* comparator_frame.spice    Array, comparator and frame of the offset benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Frame counts
* ------------------------------------------------------------------------------
* Times of the controller's counts, the hold at 1 us. Storage is cut to 8
* clocks: the storage loops settle with time constants under 0.2 us, and
* with a static VDET the array's sampling current through the top-plate
* switch has died out long before the release, so the stored charge is the
* same (a run with the whole storage time gave the same threshold to the
* last step of the search). Everything from the release of stage 1 on keeps
* the frame's counts, so the storage nodes leak and the top plates wait
* exactly as in the frame.
.include benches/frame.spice
.param clk      = 625n
.param stored   = 8
.param t_hold   = 1u
.param t_free   = {t_hold + (count_array_free - count_hold)*clk}
.param t_samp   = {t_hold + (count_array_samp - count_hold)*clk}
.param t_store  = {t_hold + (count_store - count_hold)*clk}
.param t_stage1 = {t_hold + (count_store - count_hold + stored)*clk}
.param t_stage2 = {t_stage1 + (count_stage2_hold - count_stage1_hold)*clk}
.param t_top    = {t_stage1 + (count_top_release - count_stage1_hold)*clk}
.param t_send   = {t_stage1 + (count_samp_end - count_stage1_hold)*clk}
.param t_cm     = {t_stage1 + (count_array_vcm - count_stage1_hold)*clk}
.param t_search = {t_stage1 + (count_search - count_stage1_hold)*clk}
.param t_done   = {t_stage1 + (count_done - count_stage1_hold)*clk}

* The control sections read these
.csparam clk      = {clk}
.csparam t_search = {t_search}
.csparam t_done   = {t_done}

* ------------------------------------------------------------------------------
* Searched input
* ------------------------------------------------------------------------------
* Two transitions of the code are used, because their thresholds do not depend
* on the array's mismatch draw beyond about 1 uV: 0 to 1, after nine rejected
* trials (every overdrive with TOP above TOPR), and 1022 to 1023, after nine
* kept trials (every overdrive of the other sign). The half unit is taken from
* the kit's MIM edge term.
.param delta = 0
.param side  = 0
.param span  = 0.38
.param edge  = {sw_cap_mim_dw*1e6}
.param half  = {(1.25 + edge)*(1.25 + edge)/((1.83 + edge)*(1.83 + edge))}
.param ideal = {side > 0.5 ? span*(1023 - half)/1024 : span*(1 - half)/1024}
.param drop  = {side > 0.5 ? 1 : 2*clk}

* ------------------------------------------------------------------------------
* Supplies, VCM and bias
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vcm    vcmsrc 0      0.9
rcm    vcmsrc vcm    100
vlo    losrc  0      0
rlo    losrc  lo     50
vhi    hisrc  0      {vdd}
rhi    hisrc  hi     50

xbias  vdda 0 lo hi ibcv ibdet ibref ibc bias
xlcv   ibcv  ibcv  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet  ibdet ibdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlref  ibref ibref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Detector and reference
* ------------------------------------------------------------------------------
* VDET is VCM plus the transition's threshold plus delta, through 10 kOhm so
* that the array settles within the shortened sampling window (through the
* detector's 1 MOhm the array needs about 100 us to settle from VCM).
vdet   detsrc 0      {0.9 + ideal + delta}
rdet   detsrc vdet   10k
cdet   vdet   0      80f
vref   refsrc 0      {0.9 + span}
rref   refsrc vref   100
cref   vref   0      120f

* ------------------------------------------------------------------------------
* Array controls
* ------------------------------------------------------------------------------
* Each trial bit is dropped two clocks later on the low side and kept on the
* high side, which is what the search does near either threshold.
vsamp  sampsrc  0 pwl(0 0 {t_samp} 0 {t_samp+2n} {vdd} {t_send} {vdd} {t_send+2n} 0)
rsamp  sampsrc  samp  50
vsampb sampbsrc 0 pwl(0 {vdd} {t_samp} {vdd} {t_samp+2n} 0 {t_send} 0 {t_send+2n} {vdd})
rsampb sampbsrc sampb 50
vtops  topssrc  0 pwl(0 {vdd} {t_top} {vdd} {t_top+2n} 0)
rtops  topssrc  tops  50
vtopsb topsbsrc 0 pwl(0 0 {t_top} 0 {t_top+2n} {vdd})
rtopsb topsbsrc topsb 50

.subckt bitdrive cm cmb refb t_free=0 t_cm=0 trial=0 drop=1 vdd=1.8
vcm    cmsrc   0 pwl(0 {vdd} {t_free} {vdd} {t_free+2n} 0 {t_cm} 0 {t_cm+2n} {vdd}
+                    {trial} {vdd} {trial+2n} 0 {trial+drop} 0 {trial+drop+2n} {vdd})
rcm    cmsrc   cm   50
vcmb   cmbsrc  0 pwl(0 0 {t_free} 0 {t_free+2n} {vdd} {t_cm} {vdd} {t_cm+2n} 0
+                    {trial} 0 {trial+2n} {vdd} {trial+drop} {vdd} {trial+drop+2n} 0)
rcmb   cmbsrc  cmb  50
vrefb  refbsrc 0 pwl(0 {vdd} {trial} {vdd} {trial+2n} 0 {trial+drop} 0 {trial+drop+2n} {vdd})
rrefb  refbsrc refb 50
.ends bitdrive

xb9    cm9 cmb9 refb9 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search +  0*clk} drop={drop} vdd={vdd}
xb8    cm8 cmb8 refb8 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search +  2*clk} drop={drop} vdd={vdd}
xb7    cm7 cmb7 refb7 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search +  4*clk} drop={drop} vdd={vdd}
xb6    cm6 cmb6 refb6 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search +  6*clk} drop={drop} vdd={vdd}
xb5    cm5 cmb5 refb5 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search +  8*clk} drop={drop} vdd={vdd}
xb4    cm4 cmb4 refb4 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search + 10*clk} drop={drop} vdd={vdd}
xb3    cm3 cmb3 refb3 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search + 12*clk} drop={drop} vdd={vdd}
xb2    cm2 cmb2 refb2 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search + 14*clk} drop={drop} vdd={vdd}
xb1    cm1 cmb1 refb1 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search + 16*clk} drop={drop} vdd={vdd}
xb0    cm0 cmb0 refb0 bitdrive t_free={t_free} t_cm={t_cm} trial={t_search + 18*clk} drop={drop} vdd={vdd}

xdac   vdda 0 vdet vref vcm top topr samp sampb tops topsb
+      refb9 refb8 refb7 refb6 refb5 refb4 refb3 refb2 refb1 refb0
+      cm9 cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+      cmb9 cmb8 cmb7 cmb6 cmb5 cmb4 cmb3 cmb2 cmb1 cmb0
+      sar_dac

* ------------------------------------------------------------------------------
* Comparator, storage and clock
* ------------------------------------------------------------------------------
vaz1   az1src  0 pwl(0 0 {t_store} 0 {t_store+2n} {vdd} {t_stage1} {vdd} {t_stage1+2n} 0)
raz1   az1src  az1  50
vaz1b  az1bsrc 0 pwl(0 {vdd} {t_store} {vdd} {t_store+2n} 0 {t_stage1} 0 {t_stage1+2n} {vdd})
raz1b  az1bsrc az1b 50
vaz2   az2src  0 pwl(0 0 {t_store} 0 {t_store+2n} {vdd} {t_stage2} {vdd} {t_stage2+2n} 0)
raz2   az2src  az2  50
vaz2b  az2bsrc 0 pwl(0 {vdd} {t_store} {vdd} {t_store+2n} 0 {t_stage2} 0 {t_stage2+2n} {vdd})
raz2b  az2bsrc az2b 50

* Rises one clock after each of the ten trials, high for one clock
vclk   clksrc  0 pulse(0 {vdd} {t_search + clk} 2n 2n {clk - 2n} {2*clk} 10)
rclk   clksrc  clk  50

xcmp   vdda 0 ibc lo vcm clk az1 az1b az2 az2b topr top q comparator
xld    q 0 0 vdda vdda qload sky130_fd_sc_hd__inv_1
