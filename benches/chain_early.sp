* ==============================================================================
* chain_early.sp    Chain with PD released early in its window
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

* PD falls at 8.8 us, early in the clock period from 8.75 to 9.375 us that the
* pin rule allows for count 0 at the probe peak of 10 us.
vpd    pdsrc 0 pwl(0 {vdd} 8.8u {vdd} 8.802u 0)

.include benches/chain_settings.spice

.control
* ngspice lowers the time-step tolerance to 1 for XSPICE devices; 7 is its
* default (chain_settings.spice gives the reason)
set xtrtol=7
run
write chain.raw
.endc
.end
