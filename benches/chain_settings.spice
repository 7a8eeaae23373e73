* ==============================================================================
* chain_settings.spice    Simulator settings of the chain benches
* ==============================================================================

* The block benches' reltol of 1e-5 resolves offsets of a few uV. The chain
* runs at reltol 1e-4, with the XSPICE time-step tolerance put back to 7 by
* each deck's control section, and a 100 ns maximum step. Against
* benches/chain_tight.sp at the sign-off corners this keeps the first code,
* the VALID time and the ratio 1024*(VDET - VCM)/(VREF - VCM) within 0.05 LSB,
* where the LSB is (VREF - VCM)/1024, in 0.70 of the iterations of a 10 ns
* step (doc/accuracy.md; design notes, 10.3). A looser abstol, chgtol or
* device bypass broke that limit. KLU solves the same steps as Sparse 1.3 in
* 8 % less time.
.option reltol=1e-4 klu
.tran 10n {t_stop} 0 100n
