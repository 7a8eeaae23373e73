* ==============================================================================
* chain.sp    Whole macro from PD release to the first code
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

* PD falls at 9 us, in the clock period that ends one rising edge before the
* peak at 10 us, so that peak's edge is the second after PD falls and frame
* count 0 lands on it.
vpd    pdsrc 0 pwl(0 {vdd} 9u {vdd} 9.002u 0)

.include benches/chain_settings.spice

.control
* ngspice lowers the time-step tolerance to 1 for XSPICE devices; 7 is its
* default (chain_settings.spice gives the reason)
set xtrtol=7
run
write chain.raw
.endc
.end
