* ==============================================================================
* chain_tight.sp    Chain at tight tolerances, reference of the chain deck
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/cv.spice
.include cells/detector.spice
.include cells/refhold.spice
.include cells/sar_dac.spice
.include cells/comparator.spice
.include cells/orodic.spice
.include benches/orodic_ctrl.spice

.include benches/chain_common.spice

vpd    pdsrc 0 pwl(0 {vdd} 9u {vdd} 9.002u 0)

* Reference settings: the block benches' reltol, ngspice's own time-step
* tolerance for circuits with XSPICE devices (trtol 1, left as it is), and a
* 10 ns maximum step.
.option reltol=1e-5 klu
.tran 10n {t_stop}

.control
run
write chain.raw
.endc
.end
