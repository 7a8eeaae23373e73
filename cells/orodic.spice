* ==============================================================================
* orodic.spice    ORODIC top level with switch drivers
* ==============================================================================

.subckt orodic VDDA VDDD VSS VCM E1 E2 CLK RST_N PD
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl VDDD VSS CLK RST_N PD cmp pda_n park_n tot c1_n trk samp tops_n cmpclk
+ chop az1 az2
+ ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ cmn9 cmn8 cmn7 cmn6 cmn5 cmn4 cmn3 cmn2 cmn1 cmn0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
+ orodic_ctrl

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
xbias  VDDA VSS pd_t pd_b ib_cv ib_det ib_ref ib_cmp bias
xcv    VDDA VSS ib_cv pd_t pd_b park_t park_b VCM E1 E2 tot_t tot_b c1_t c1_b vcv cv
xdet   VDDA VSS ib_det pd_t pd_b park_t park_b VCM chop_t chop_b vcv vdet detector
xref   VDDA VSS ib_ref pd_t pd_b park_t park_b VCM vdet trk_t trk_b flip_t flip_b vref
+ refhold
xdac   VDDA VSS vdet vref VCM top topr samp_t samp_b tops_t tops_b
+ refb9 refb8 refb7 refb6 refb5 refb4 refb3 refb2 refb1 refb0
+ cm9_t cm8_t cm7_t cm6_t cm5_t cm4_t cm3_t cm2_t cm1_t cm0_t
+ cm9_b cm8_b cm7_b cm6_b cm5_b cm4_b cm3_b cm2_b cm1_b cm0_b
+ sar_dac
xcmp   VDDA VSS ib_cmp pd_t VCM cmpclk_t az1_t az1_b az2_t az2_b topr top cmp comparator

* VCM decoupling against switching spikes of the array
xcvcm  VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Each control gets two inverters in series, one for each gate polarity of
* its switches. The controller's active-low outputs are low in power-down.
xdpdt  pda_n    VSS VSS VDDD VDDD pd_t     sky130_fd_sc_hd__inv_2
xdpdb  pd_t     VSS VSS VDDD VDDD pd_b     sky130_fd_sc_hd__inv_2
xdpkt  park_n   VSS VSS VDDD VDDD park_t   sky130_fd_sc_hd__inv_2
xdpkb  park_t   VSS VSS VDDD VDDD park_b   sky130_fd_sc_hd__inv_2
xdtob  tot      VSS VSS VDDD VDDD tot_b    sky130_fd_sc_hd__inv_2
xdtot  tot_b    VSS VSS VDDD VDDD tot_t    sky130_fd_sc_hd__inv_2
xds1t  c1_n     VSS VSS VDDD VDDD c1_t     sky130_fd_sc_hd__inv_2
xds1b  c1_t     VSS VSS VDDD VDDD c1_b     sky130_fd_sc_hd__inv_2
xdtrb  trk      VSS VSS VDDD VDDD trk_b    sky130_fd_sc_hd__inv_1
xdtrt  trk_b    VSS VSS VDDD VDDD trk_t    sky130_fd_sc_hd__inv_1
xdsab  samp     VSS VSS VDDD VDDD samp_b   sky130_fd_sc_hd__inv_2
xdsat  samp_b   VSS VSS VDDD VDDD samp_t   sky130_fd_sc_hd__inv_2
xdtpt  tops_n   VSS VSS VDDD VDDD tops_t   sky130_fd_sc_hd__inv_1
xdtpb  tops_t   VSS VSS VDDD VDDD tops_b   sky130_fd_sc_hd__inv_1
xdckb  cmpclk   VSS VSS VDDD VDDD cmpclk_b sky130_fd_sc_hd__inv_1
xdckt  cmpclk_b VSS VSS VDDD VDDD cmpclk_t sky130_fd_sc_hd__inv_2
xdchb  chop     VSS VSS VDDD VDDD chop_b   sky130_fd_sc_hd__inv_2
xdcht  chop_b   VSS VSS VDDD VDDD chop_t   sky130_fd_sc_hd__inv_2
xda1b  az1      VSS VSS VDDD VDDD az1_b    sky130_fd_sc_hd__inv_1
xda1t  az1_b    VSS VSS VDDD VDDD az1_t    sky130_fd_sc_hd__inv_1
xda2b  az2      VSS VSS VDDD VDDD az2_b    sky130_fd_sc_hd__inv_1
xda2t  az2_b    VSS VSS VDDD VDDD az2_t    sky130_fd_sc_hd__inv_1

* The hold's bottom plate follows TRK through a delay gate, so it leaves VDET
* about 1 ns after the unity-gain switch has opened.
xdfld  trk_b    VSS VSS VDDD VDDD flip_t   sky130_fd_sc_hd__dlygate4sd3_1
xdflb  flip_t   VSS VSS VDDD VDDD flip_b   sky130_fd_sc_hd__inv_1

* bottom plates, VREF side active low
xdr9   ref9 VSS VSS VDDD VDDD refb9 sky130_fd_sc_hd__inv_2
xdr8   ref8 VSS VSS VDDD VDDD refb8 sky130_fd_sc_hd__inv_1
xdr7   ref7 VSS VSS VDDD VDDD refb7 sky130_fd_sc_hd__inv_1
xdr6   ref6 VSS VSS VDDD VDDD refb6 sky130_fd_sc_hd__inv_1
xdr5   ref5 VSS VSS VDDD VDDD refb5 sky130_fd_sc_hd__inv_1
xdr4   ref4 VSS VSS VDDD VDDD refb4 sky130_fd_sc_hd__inv_1
xdr3   ref3 VSS VSS VDDD VDDD refb3 sky130_fd_sc_hd__inv_1
xdr2   ref2 VSS VSS VDDD VDDD refb2 sky130_fd_sc_hd__inv_1
xdr1   ref1 VSS VSS VDDD VDDD refb1 sky130_fd_sc_hd__inv_1
xdr0   ref0 VSS VSS VDDD VDDD refb0 sky130_fd_sc_hd__inv_1

* bottom plates, VCM side
xdc9t  cmn9  VSS VSS VDDD VDDD cm9_t sky130_fd_sc_hd__inv_2
xdc9b  cm9_t VSS VSS VDDD VDDD cm9_b sky130_fd_sc_hd__inv_2
xdc8t  cmn8  VSS VSS VDDD VDDD cm8_t sky130_fd_sc_hd__inv_1
xdc8b  cm8_t VSS VSS VDDD VDDD cm8_b sky130_fd_sc_hd__inv_1
xdc7t  cmn7  VSS VSS VDDD VDDD cm7_t sky130_fd_sc_hd__inv_1
xdc7b  cm7_t VSS VSS VDDD VDDD cm7_b sky130_fd_sc_hd__inv_1
xdc6t  cmn6  VSS VSS VDDD VDDD cm6_t sky130_fd_sc_hd__inv_1
xdc6b  cm6_t VSS VSS VDDD VDDD cm6_b sky130_fd_sc_hd__inv_1
xdc5t  cmn5  VSS VSS VDDD VDDD cm5_t sky130_fd_sc_hd__inv_1
xdc5b  cm5_t VSS VSS VDDD VDDD cm5_b sky130_fd_sc_hd__inv_1
xdc4t  cmn4  VSS VSS VDDD VDDD cm4_t sky130_fd_sc_hd__inv_1
xdc4b  cm4_t VSS VSS VDDD VDDD cm4_b sky130_fd_sc_hd__inv_1
xdc3t  cmn3  VSS VSS VDDD VDDD cm3_t sky130_fd_sc_hd__inv_1
xdc3b  cm3_t VSS VSS VDDD VDDD cm3_b sky130_fd_sc_hd__inv_1
xdc2t  cmn2  VSS VSS VDDD VDDD cm2_t sky130_fd_sc_hd__inv_1
xdc2b  cm2_t VSS VSS VDDD VDDD cm2_b sky130_fd_sc_hd__inv_1
xdc1t  cmn1  VSS VSS VDDD VDDD cm1_t sky130_fd_sc_hd__inv_1
xdc1b  cm1_t VSS VSS VDDD VDDD cm1_b sky130_fd_sc_hd__inv_1
xdc0t  cmn0  VSS VSS VDDD VDDD cm0_t sky130_fd_sc_hd__inv_1
xdc0b  cm0_t VSS VSS VDDD VDDD cm0_b sky130_fd_sc_hd__inv_1

* Wire loads
cwvg   E1   VSS 50f
cwcv   vcv  VSS 40f
cwdet  vdet VSS 80f
cwref  vref VSS 120f
cwcm   VCM  VSS 200f

.ends orodic
