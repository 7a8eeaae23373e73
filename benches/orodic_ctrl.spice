* ==============================================================================
* orodic_ctrl.spice    Controller RTL in Icarus through d_cosim
* ==============================================================================

* The product's controller is synthesised logic. In ngspice the same RTL runs
* through d_cosim, behind this subcircuit of the controller's name and ports.
.subckt orodic_ctrl VDDD VSS CLK RST_N PD CMP PDA_N PARK_N TOT C1_N TRK SAMP TOP_N CMPCLK
+ CHOP AZ1 AZ2
+ REF9 REF8 REF7 REF6 REF5 REF4 REF3 REF2 REF1 REF0
+ CMN9 CMN8 CMN7 CMN6 CMN5 CMN4 CMN3 CMN2 CMN1 CMN0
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
+ [dpdan dparkn dtot dc1n dtrk dsamp dtopn dcmpclk dchop daz1 daz2
+  dref9 dref8 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0
+  dcmn9 dcmn8 dcmn7 dcmn6 dcmn5 dcmn4 dcmn3 dcmn2 dcmn1 dcmn0
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orodic_ctrl.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
aout [dpdan dparkn dtot dc1n dtrk dsamp dtopn dcmpclk dchop daz1 daz2
+  dref9 dref8 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0
+  dcmn9 dcmn8 dcmn7 dcmn6 dcmn5 dcmn4 dcmn3 dcmn2 dcmn1 dcmn0
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ [PDA_N PARK_N TOT C1_N TRK SAMP TOP_N CMPCLK CHOP AZ1 AZ2
+  REF9 REF8 REF7 REF6 REF5 REF4 REF3 REF2 REF1 REF0
+  CMN9 CMN8 CMN7 CMN6 CMN5 CMN4 CMN3 CMN2 CMN1 CMN0
+  CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.3n t_fall=0.3n

.ends orodic_ctrl
