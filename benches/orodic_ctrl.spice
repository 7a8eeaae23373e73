* ==============================================================================
* orodic_ctrl.spice    Controller RTL in Icarus through d_cosim
* ==============================================================================

* The product's controller is synthesised logic. In ngspice the same RTL runs
* through d_cosim, behind this subcircuit of the controller's name and ports.
.subckt orodic_ctrl VDDD VSS CLK RST_N PD CMP PDA PARK TOT C1 TRK SAMP TOP CMPCLK
+ REF9 REF8 REF7 REF6 REF5 REF4 REF3 REF2 REF1 REF0
+ CM9 CM8 CM7 CM6 CM5 CM4 CM3 CM2 CM1 CM0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
ain [CLK RST_N PD CMP] [dclk drst dpd dcmp] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------
actrl [dclk drst dpd dcmp]
+ [dpda dpark dtot dc1 dtrk dsamp dtop dcmpclk
+  dref9 dref8 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0
+  dcm9 dcm8 dcm7 dcm6 dcm5 dcm4 dcm3 dcm2 dcm1 dcm0
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orodic_ctrl.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
aout [dpda dpark dtot dc1 dtrk dsamp dtop dcmpclk
+  dref9 dref8 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0
+  dcm9 dcm8 dcm7 dcm6 dcm5 dcm4 dcm3 dcm2 dcm1 dcm0
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ [PDA PARK TOT C1 TRK SAMP TOP CMPCLK
+  REF9 REF8 REF7 REF6 REF5 REF4 REF3 REF2 REF1 REF0
+  CM9 CM8 CM7 CM6 CM5 CM4 CM3 CM2 CM1 CM0
+  CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.3n t_fall=0.3n

.ends orodic_ctrl
