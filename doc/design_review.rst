.. ==============================================================================
.. design_review.rst    Review findings on the plan and their status
.. ==============================================================================

ORODIC design review
====================

1 First review
--------------

The plan (ORODIC architecture) was reviewed before any design work by reading and hand calculation
against the kit's model cards. Each finding below gives the failing case, the
fix taken into the plan, the run that covers it and its status after the first
transistor cut. Figures are from the schematic and name their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Rf of 500 kOhm with Cf of 10 pF puts the feedback corner at 32 kHz, so
       the in-phase part of 1/(A beta) differs between the phases and the code
       reads -2.4 LSB at x = -0.5 (tt) and -3.5 LSB at ff_hot.
     - serious
     - Rf of at least 3 MOhm, vg and vcv parked at VCM in power-down, Rf in
       the model's beta.
     - chain error_lsb, model difference_lsb
     - Rf is 3.3 MOhm at tt and RfCf 33 us. At ff_hot Cf is at its low corner
       and RfCf is 26.8 us. The model carries Rf in its feedback admittance,
       and its code less the transistors' reads 0 LSB at tt, x = +0.5
       (signoff sim of bench model, 2026-12-23).
   * - R2
     - The diode crossover reaches VDET with a weight of 3: 0.95 mV at tt,
       -1.9 LSB at x = +0.5.
     - serious
     - Half-wave stage GBW of at least 20 MHz with pre-biased MOS diodes,
       detector offset budgeted at VDET (0.3 mV).
     - detector offset_mv, chain error_lsb
     - Met at tt: 21.9 MHz and -0.04 mV. Open at the corners: -1.07 mV at
       ss_cold and +2.51 mV at ff_hot, 16.6 MHz at ss_cold.
   * - R3
     - Two equal RC sections loaded by 8 pF settle on a 21 us pole, and a
       filter resting at VSS after sleep gives about 15 LSB at ss_cold.
     - serious
     - Ladder sized by its slowest pole with the load, filter and C_H parked
       at VCM in power-down.
     - chain wake_us and error_lsb
     - 240 kOhm with 32 pF, then 1 MOhm into 8 pF: slowest pole 12.8 us (hand
       calculation from the schematic values). Parked at VCM.
   * - R4
     - Breaking the loop at the op-amp output reads beta times GBW, so the
       GBW row would fail.
     - serious
     - cv_loop prints the op-amp's own GBW with its load, and the phase margin
       from the loop gain.
     - cv_loop gbw_mhz, pm_deg
     - Done: 10.7 MHz and 64.9 degrees at tt.
   * - R5
     - Rail-driven CMOS at 0.9 V has no overdrive at ss_cold, s_tot reaches
       the MOhm range and the code runs near full scale.
     - serious
     - s_tot of at most 1 kOhm at ss_cold, every switch at 0.9 V low-Vt or
       bootstrapped and sized by its on-resistance at ss_cold.
     - switch resistances in the cells, chain error_lsb at ss_cold
     - s_tot is low-Vt CMOS of 0.91 kOhm at ss_cold. A bootstrap was dropped
       because its floating gate has no DC operating point for the loop bench.
   * - R6
     - An NMOS-input buffer with a standard PMOS mirror accepts about 1.0 V at
       ss_cold against VREF up to 1.28 V.
     - serious
     - pfet_01v8_lvt mirrors, input range to 1.35 V, a standard-Vt device off
       in series in every supply path.
     - buffer_loop, chain error_lsb at ss_cold
     - Done: offset within 0.08 mV from 0.9 to 1.35 V at every corner.
   * - R7
     - Counting lengths put the top-plate release at count 481, 45 degrees of
       ripple away from the hold, up to 3.8 LSB.
     - serious
     - Absolute counts in a 512-clock frame: hold at 256, release at 480.
     - logic bench assertion, chain error_lsb
     - Done in the controller. The logic bench checks release minus hold
       modulo 16 in every frame, on the RTL and on its netlist, and catches
       the planted fault that releases the top plate at 481.
   * - R8
     - The resistance of s_tot with the 10 pF on E2 attenuates C2 only in the
       total phase: +0.7 LSB at 10 kOhm.
     - moderate
     - Covered by R5.
     - cv_loop, chain error_lsb at ss_cold
     - 0.91 kOhm at ss_cold.
   * - R9
     - C2 returns 1.9 uA through the 100 Ohm VCM source in the C1 phase, a
       0.19 mV ripple taken at the top-plate release.
     - moderate
     - Probe peak on the sampling counts, s_c1 opened before the search.
     - chain error_lsb
     - Done: release at 480 on the peak, s_c1 opens at 484, search from 486.
   * - R10
     - Untrimmed offsets give a mismatch sigma of several LSB at x = +0.5.
     - moderate (stretch)
     - Offset cancellation chosen in the corners and mismatch work.
     - chain mismatch_spread
     - Closed by the offset cancellation of section 5 of this record: sigma
       1.42 LSB at x = +0.5 over ten seeds (``chain``, sign-off run of
       b4438ae, schematic with the extracted C/V).
   * - R11
     - 25 chain runs at 5 minutes each do not fit 30 minutes of CI.
     - moderate
     - One chain run in at most 3.5 minutes on one thread.
     - CI log
     - Closed. Chopping and the single-unit array took a chain run to 9 to
       16 min of one thread, and the sign-off past the 120 min of CI. With
       the chain's own tolerance (design notes, 8.6) and the seeds at
       x = -0.5 in ``make records``, .ci/run on a fresh clone took 85 min
       on 8 cores for b4438ae and 67 min for 028aedf. The budget is now
       150 CPU-minutes. With a 100 ns maximum step in the chain deck (design
       notes, 10.3) one chain run takes 3.4 min of one thread at tt, and
       .ci/run on a fresh clone of a020928 took 216.9 CPU-minutes and
       29.0 min on 8 cores, over the budget. With the folded C/V and the
       cheaper offset spreads, fresh clones of 055311e took 114.5
       CPU-minutes and 59.1 min under ``taskset -c 0,1`` and 112.3
       CPU-minutes and 20.8 min on the six other cores, side by side
       (datasheet, section 11), within the budget. With CHOP at CLK/4
       (design notes, 3.20) one chain run at tt takes 52 to 72 s of one
       thread alone, within the 1.5 min aimed at, and fresh clones of
       aecefbd took 96.4 CPU-minutes and 49.5 min under
       ``taskset -c 0,1`` and 96.3 CPU-minutes and 17.4 min on the six
       other cores, side by side. Fresh clones of b825c8e took 94.3
       CPU-minutes and 48.3 min and 101.4 CPU-minutes and 18.4 min in the
       same set-up.

2 Second review
---------------

A second reading of the plan and the specification raised the cases below.
Each was checked by the shortest simulation that shows it, or taken into the
design where the part was still being drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - s_tot opens 22.5 degrees after the probe peak, so C2 leaves with its
       charge and vcv keeps a DC offset that only RfCf removes: about 4 LSB at
       ss_cold, 20 LSB with Rf of 6 MOhm.
     - serious
     - s_tot and s_c1 change at probe zero crossings (counts 260 and 484), the
       park is released at a zero crossing (count 36), and RfCf stays between
       30 and 40 us. The search moves to counts 486 to 505 and CODE to 506.
     - chain error_lsb
     - Fixed. The step left on vcv at count 260 is about 8 mV, from switch
       charge, which the rectifier sees only in second order.
   * - S2
     - Nothing aligns the frame with the probe, so the error depends on when
       PD is released.
     - serious
     - PD must fall in the clock period that ends one rising edge before an
       edge that carries the probe's positive peak, so that this peak edge is
       the second rising edge after PD falls and becomes count 0.
     - chain and chain_early, transfer_error_early_release
     - Fixed. The rule is part of the pin description, and ``chain_early``
       releases PD at 8.8 us instead of 9 us: -1 LSB at tt, x = +0.5, the same
       code as ``chain``.
   * - S3
     - With PD raised and CLK stopped, the synchroniser gets no edge and the
       analog blocks stay on.
     - serious
     - PD asserts the parked state and the analog power-down asynchronously;
       only its release is synchronised.
     - powerdown (CLK stops as PD rises from conversion)
     - Fixed in the controller and shown by ``powerdown``.
   * - S4
     - Leakage from the VCM pin in power-down is neither limited nor measured.
     - moderate
     - powerdown.supply_na adds the current drawn from VCM, and the rule of a
       standard-Vt device off in series covers VCM to VSS too.
     - powerdown supply_na
     - Fixed in the bench and the cells.

3 Review of the first transistor cut
------------------------------------

The first transistor cut was read as netlists and waveforms and run again from
a fresh clone, with block benches under fixed-seed mismatch. Its findings and
their status are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Ten fixed seeds of mismatch_spread (tt, x = +0.5) read codes 0 to 447
       against 256, sigma 134 LSB. The detector's offset at VDET has sigma
       38 to 54 mV, from a diode pre-bias set by unlike devices and op-amp
       offsets through noise gains near 8.
     - serious
     - Detector offset sigma of at most 0.5 mV at VDET, set by op-amp input
       offsets alone and chopped at CLK/2 (section 5 of this record).
     - detector_offset (30 seeds), mismatch_spread
     - Chopped at CLK/2. Offset sigma 0.418 mV over 30 seeds at tt
       (``detector``, schematic), and the chain's sigma 1.42 LSB at
       x = +0.5 and 0.42 LSB at x = -0.5 over 10 seeds (``chain``, tt,
       schematic with the extracted C/V). The systematic offset at ss_cold
       stays open (signoff/pending).
   * - D2
     - The detector bench took its offset from two instances, one for each
       input amplitude, so under mismatch the figure mixed two draws.
     - moderate
     - One instance at every amplitude, by alterparam and reset.
     - detector_offset
     - Closed. ``detector`` runs one instance at four amplitudes by
       alterparam and reset.
   * - D3
     - Buffer offset sigma 2.1 to 3.0 mV, which moves the code by 2.0 LSB/mV
       at x = -0.5, where no mismatch row looked.
     - serious
     - Flip-around hold, which cancels the buffer's offset and keeps its
       inputs at VCM.
     - refhold_offset (30 seeds), mismatch_spread_low (make records)
     - Closed. Offset sigma 0.0044 mV at VREF over 30 seeds
       (``refhold``, tt, schematic).
   * - D4
     - The comparator's offset was not measured. By the kit's coefficients it
       is several mV, divided by a preamplifier gain of about 4.
     - serious
     - Offset stored while the array samples, with about 100 of gain ahead of
       the latch, measured with the array in its sequence.
     - comparator_offset (30 seeds)
     - Closed. Two stages with output offset storage and a gain of 93
       to 110 ahead of the latch. Offset sigma 0.088 mV over 30 seeds
       (``comparator_offset``, tt, schematic).
   * - D5
     - The array's groups were written with m=, and copies made with m share
       one draw that is not scaled down, so the run's sigma was not the
       silicon's.
     - serious
     - Every unit its own instance, array and replica.
     - mismatch_spread
     - Closed. ``cells/make_sar_dac.py`` writes every unit of the array
       and of the replica as its own instance.
   * - D6
     - Systematic drift over corners, +4 LSB at ff_hot and -3 LSB at ss_cold
       at x = +0.5, from the detector's crossover.
     - moderate
     - Every corner within 3 LSB on the schematic before extraction.
     - transfer_error
     - Closed on the schematic with the extracted C/V. Every corner
       reads within 1 LSB at x = -0.5, 0 and +0.5 (``chain``, single
       runs of 2026-12-23).
   * - D7
     - The chain's operating point converged only through ngspice's transient
       fallback at ss_cold.
     - moderate
     - Every controller output is low in power-down, so the operating point,
       at which d_cosim's outputs are still zero, is solved in the parked
       state (design notes, 7.2).
     - chain run logs
     - Closed. The chain at ss_cold converges without gmin or source stepping
       (chain, ss_cold, x = +0.5).

4 Review of the offset plan
---------------------------

The offset budget and the work that follows from it were read against the
specification, the plan and the sign-off tool's manual. Five faults were
found and fixed in the plan before this work began.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Status
   * - P1
     - Storing a gain-of-4 preamplifier's offset leaves the latch pair's
       20 mV sigma divided by 4, about 14 LSB.
     - At least 80 of gain ahead of the latch with its offset stored, measured
       with the array in its sequence.
     - Met. Gain of 93 to 110 ahead of the latch, stored from count
       259 while the array samples, 0.088 mV sigma.
   * - P2
     - Chopping at the probe rate leaves 1/27 of the offset after the RC², a
       closed-loop hold around a separate amplifier raises the sampled ripple
       tenfold, and 1 pF of auto-zero storage droops 0.36 mV.
     - Flip-around hold, detector chopped at CLK/2 or CLK/4 or auto-zeroed on
       at least 10 pF every frame, and one review of the chosen schemes.
     - Chopping at CLK/2 chosen and reviewed (section 5 of this record).
   * - P3
     - The crossings run were not the specification's, so ff at 1.62 V and
       85 C never ran.
     - The specification's crossings, from a configuration outside signoff/.
     - ``make crossings`` runs the block benches at the specification's
       crossings from crossings/crossings.toml and writes doc/crossings.md,
       failures included.
   * - P4
     - A binding offset row at its budget over 10 seeds reads above it with
       probability 0.44.
     - Block offset rows take 30 fixed seeds.
     - Done. detector_offset_spread, hold_offset_spread and
       comparator_offset_spread take 30 fixed seeds.
   * - P5
     - The plan's sequence predated the controller, so a model built from it
       would switch the sensor off the zero crossing.
     - The plan follows the controller, and the model takes its switch events
       from the RTL.
     - The plan and the datasheet follow the controller. The model runs
       beside the controller's RTL in Icarus and takes every switch event
       from it.

5 Review of the offset schemes
------------------------------

The offset schemes (datasheet, section 5) were reviewed before any of their
circuits were designed, from the specification, the plan and the schemes
alone, by hand calculation and by small sketch circuits of kit devices with
ideal bias sources. Those sketches show each mechanism and its rough size,
not the final design's values. Every fix below was taken into the schemes
before the circuits were designed, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - A half-wave stage with gain 1 cannot reach 0.4 V of peak at ss_cold,
       because the rectifying diode's drop lies between its output and the
       sink node. Clipped to 0.16 V, the codes at x = +0.5, 0 and -0.5 read
       468, 740 and 971.
     - serious
     - The half-wave gain stays 0.5 (0.2 V of peak), with the summing weight
       raised to 6 so that G stays 1.5, and its output nodes at least 0.15 V
       inside the rails at ss_cold.
     - detector at ss_cold, chain at ss_cold
     - Gain 0.5 and weight 6 are built. Q of the half-wave stage comes
       within 0.12 V of VSS at ss_cold, closer than the 0.15 V asked. The
       chain at ss_cold still reads within 1 LSB at all three test points.
   * - O2
     - The chopper does not modulate the second stage's gate voltage against
       the mirror's, which reaches the input divided by the first-stage gain.
       With a gain of 15 (standard-Vt mirror at ss_cold) the residual is about
       1 mV, up to 9 LSB at x = +0.5.
     - serious
     - First-stage gain of at least 150, low-Vt mirror with a transmission-gate
       output chopper, second-stage device at the mirror's length and current
       density. The residual is a line of the detector's budget, and above
       0.03 mV input-referred the detector moves to auto-zero with a new
       review.
     - detector_offset at every corner and over 30 seeds
     - Open at the crossings. The half-wave stage's first-stage gain is 58
       to 74, and the residual exceeds 0.03 mV input-referred at ss_cold and
       ff_hot. The auto-zero was not built: with the lossy-integrator
       summing stage and CHOP at CLK/4 (design notes, 3.19 and 3.20) the
       offset reads -0.22, +0.18 and +0.29 mV at tt, ss_cold and ff_hot
       (``detector``, schematic), and the crossings keep it open in
       signoff/pending.
   * - O3
     - Both crossings fall in the same chop state, so a raw op-amp offset
       shifts them and adds about 1.1 delta squared over Vp at VDET, always
       positive: +0.74 LSB at x = +0.5 for 5 mV.
     - moderate
     - Raw half-wave offset sigma of at most 1.5 mV by area, and a one-sided
       line in the budget.
     - detector error_p05_lsb over 30 seeds
     - Open. The raw half-wave offset sigma is 2.86 mV, above the
       1.5 mV asked. The one-sided term is inside the measured offset sigma
       of 0.418 mV and the chain's 1.42 LSB.
   * - O4
     - The pre-bias stack and the diodes draw their thresholds independently,
       so the stack does not follow mismatch. With minimum devices the spread
       is 33 mV and the code error about 1.5 LSB sigma.
     - moderate
     - Diodes and stack devices sized for sigma of at most 5 mV, the stack
       ratio clear of conduction of both diodes at 3 sigma, and a line in the
       budget.
     - detector_offset over 30 seeds
     - Partly met. Stack and diodes are 20 um wide or more, but the
       stack's body-effect pre-bias does not follow supply and temperature
       (design notes, 3.16); detector_offset stays open at ss_cold.
   * - O5
     - The crossing residues depend on amplitude, so one offset at VDET does
       not describe the detector's code error.
     - minor
     - The detector bench also prints its code error at the amplitude pairs
       of the three test points.
     - detector error_*_lsb
     - Closed. ``detector`` prints error_p05_lsb, error_0_lsb and
       error_m05_lsb.
   * - O6
     - Comparator storage ending at 479 holds the top-plate switch's drop of a
       ripple current 45 degrees away from the sample at 480: 0.48 LSB at
       x = -0.5 for a 14 kOhm switch at ss_cold.
     - minor
     - Storage released at 463 and 464, a multiple of 16 like 480.
     - comparator_offset, chain
     - Fixed in the controller.

The review also found sound the chop timing (CHOP low at both sampling counts,
every transition half a clock from the frame's events), the RC² attenuation
of the chop residue, the ripple, the flip-around hold's cancellation and
injection, the comparator's storage window and its injection, the chopper's
on-resistance at ss_cold when sized for it, the array's unit matching, the
budget's arithmetic, the chopper drivers' current and the run time (chopping
adds about 6 % to a chain run).

6 Review of the landed specification
------------------------------------

The landed design was read again from a fresh clone and the chain was run
where no row looks: at the crossings of the ranges with the C/V extracted,
and with a second draw of ten mismatch seeds. Its findings and their status
are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - At ff, 1.62 V, 85 C with passives low the chain reads +6, +3 and
       +8 LSB at x = -0.5, 0 and +0.5, at the 8 LSB limit, and no row runs
       the chain there.
     - serious
     - The chain at every crossing in ``make crossings`` with an aim of
       ±3 LSB, and one chain run at ff_hot with the supply at 1.62 V and
       x = +0.5 as an own CI row at 8 LSB.
     - make crossings, own row
     - Done. ``make crossings`` runs the chain with the folded C/V at the
       three test points of four crossings, and reads -1 to +4 LSB there
       (doc/crossings.md, run on 3d724b2); the aim of 3 LSB is missed at ff,
       1.62 V, 85 C with +4 LSB at x = +0.5. The row
       transfer_error_low_supply runs that point in CI (+4 LSB in the
       sign-off run of b825c8e).
   * - V2
     - At that crossing the whole error is in VDET, and the detector's
       transfer is not a line there, so its two-level offset does not
       describe its error at x = -0.5.
     - serious
     - The detector's error at every amplitude of the three test points
       (error_*_lsb) within budget at every corner and crossing.
     - detector error_*_lsb
     - Rows detector_error_high, _mid and _low hold the code error at
       0.6 LSB, met at tt, ss_cold and ff_hot. The mechanisms are in design
       notes 3.18: the lossy integrator removed the compression of the top
       levels, and the crossover leak still gives up to +4.6 LSB at
       x = +0.5 at that crossing, listed in signoff/pending.
   * - V3
     - The half-wave loop has 35.5 degrees of phase margin at ss, 1.62 V,
       -40 C with passives low.
     - serious
     - Rectifier phase margin of at least 45 degrees at every corner and
       crossing.
     - detector_loop in make crossings
     - Fixed. The half-wave op-amp's Miller capacitor grew to 0.51 pF
       (design notes 3.19) and the clamp has a series resistor (design notes
       3.21). Read from 0.1 to 0.45 V off VCM, the loops keep at least 49.2
       degrees at the three corners and 48.2 at the four crossings of
       ``make crossings`` (``detector_loop``, doc/crossings.md).
   * - V4
     - .ci/run needs 232 CPU-minutes, 85 % of it in 23 chain runs, so a
       2-core machine may not land it in 120 minutes.
     - serious
     - CI at most 150 CPU-minutes, measured per bench; one chain run at most
       1.5 minutes of one thread at tt.
     - CI time record, datasheet section 11
     - Done. CI budget met (R11). CHOP at CLK/4 halves the chopper events
       (design notes, 3.20), and one chain run at tt takes 52 to 72 s of one
       thread alone against 103 s for the earlier detector on the same
       machine (design notes, 10.13).
   * - V5
     - The chain deck's note put its numerical error at 0.007 LSB with the
       LSB taken from ground, VREF/1024.
     - moderate
     - The LSB as (VREF - VCM)/1024, 0.373 mV at x = ±0.5.
     - design notes 8.6
     - Fixed. Note 8.6 gives 0.021 LSB for its 8 uV, and the chain deck's
       settings are judged by the code-equivalent ratio (B2).

7 Review of the plan beyond the specification
---------------------------------------------

The plan for the rest of the macro (ranges, simulation cost, drawing order,
modes and figures of merit) was read before any of it was built. Its
findings and their status are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - A budget of 200 CPU-minutes with 25 chain runs at 3 minutes leaves
       too little for the 30-seed block benches, the flow and every
       extraction, and counts no growth from drawn blocks.
     - serious
     - The budget is measured per bench, corner and seed, at most 150
       CPU-minutes with an allowance per block still to be drawn, and the
       chain deck's maximum step and tolerances are stated.
     - datasheet section 11, benches/chain_settings.spice
     - The budget table, its allowances and the stated settings are in
       place. The budget itself is not met (R11).
   * - B2
     - A gate on VDET and VREF within 0.02 LSB of a tight run rejects even
       the old deck, and counts twice an error that scales both voltages
       alike.
     - serious
     - Gate on the code-equivalent ratio within 0.05 LSB of the tight run,
       with the same code and VALID time, at tt, ss_cold and ff_hot.
     - make accuracy, doc/accuracy.md
     - Done. The chain deck is accepted at x = +0.5 at the three corners
       and at x = -0.5 at ss_cold (design notes, 10.2 and 10.3).
   * - B3
     - Drawing the detector first would extract a block whose rows have no
       room.
     - serious
     - The hold, the comparator and the array are drawn first, the detector
       once it meets 50 degrees and ±0.2 mV on the schematic.
     - drawing order of the plan
     - Planned. No further block is drawn yet. The detector's rows do not
       yet meet 50 degrees and ±0.2 mV at the crossings (the summing loop
       reads 48.7 degrees at ss, 1.62 V, -40 C with passives low and the
       clamp loop 48.2 at ff, 1.62 V, 85 C, where the offset is +2.24 mV),
       so it stays last.
   * - B4
     - Code noise from the code's repeatability cannot see a sigma below
       about 0.3 LSB, and noise sources between blocks would be ideal
       sources.
     - serious
     - The code noise is an estimate from .noise of each block plus the
       sampled kT/C of the array and C_H, and says so.
     - datasheet figures of merit
     - Planned for the datasheet's figures of merit. Not built yet.

8 Review of the faster chain
----------------------------

The landed work on the chain's cost was read from a fresh clone with an empty
HOME, with the chain's waveforms at the three corners and the chain run again
where no row looks. Its findings and their status are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - VDET still moves 0.27 LSB over the last probe period before the hold
       and 0.23 LSB before the top-plate release at ss_cold, so each phase
       leaves about 0.3 LSB unsettled.
     - serious
     - VDET's change over the last probe period of each phase at most
       0.05 LSB at every corner, as an own row read from the chain run, with
       the wake-up within 317 us.
     - chain settle figure, make crossings
     - Fixed by the summing stage's pole and the faster ladder (design
       notes, 3.19). The row settling reads at most 0.031 LSB at tt,
       ss_cold and ff_hot at x = ±0.5 (sign-off run of b825c8e), with the
       wake-up at 317.25 us. At the crossings it reaches 0.065 LSB at ss,
       1.62 V, -40 C with passives low, where VDET still
       creeps with the C/V's RfCf in the total phase (doc/crossings.md,
       listed in signoff/pending).
   * - W2
     - The chain deck is at its end, and CI still takes 202 to 239
       CPU-minutes against 150, 38 % of it in the 30-seed offset spreads of
       the comparator and the detector.
     - serious
     - The spreads at a third of their cost a seed, with the same rows,
       seeds and corners, shown equal to the full benches on the same seeds;
       CI within 150 CPU-minutes and 100 minutes on two cores.
     - doc/spreads.md, CI time record
     - Done. comparator_spread and detector_spread take 0.32 and 0.31 of the
       full benches' time a seed, every offset within the full bench's
       resolution on ten seeds at tt and the nominal instance at ss_cold and
       ff_hot, and the sigmas within 0.13 % (doc/spreads.md, schematic,
       2026-12-24). .ci/run took 114.5 CPU-minutes and 59.1 min on two
       cores, and after the detector's change 96.4 CPU-minutes and
       49.5 min for aecefbd (R11). With CHOP at CLK/4 the detector's
       cheap bench took 0.30 of its full bench's time a seed and the
       comparator's 0.26 (make spread-check on 651be56). With the clamp's
       series resistor make spread-check on e97c027 reads 0.36 and 0.31,
       past a third for the detector with both benches side by side, and
       0.25 for the detector alone on one core (doc/spreads.md, design
       notes 10.14, listed in signoff/pending).
   * - W3
     - At ff, 1.62 V, 85 C with passives low the chain still reads +6 and
       +8 LSB at x = -0.5 and +0.5.
     - serious
     - As V1 to V3.
     - make crossings, own row
     - As V1 to V3: the chain at the crossings reads at most +4 LSB, and
       the detector's offset stays open there.
   * - W4
     - A drawn block multiplies the chain's device load: the extracted C/V
       simulates 64 MOSFETs for its schematic's 19.
     - serious
     - Each extraction folded before it is simulated, shown equivalent to
       the unfolded one by the chain's ratio and the C/V's loop.
     - make fold-check, doc/fold.md, doc/runtime.md
     - Done. orodic/fold.py folds the C/V's 64 MOSFETs to 20, and every
       bench simulates the folded netlist. Against Magic's netlist the loop's
       phase margin moved by at most 0.064 degrees and its gain-bandwidth by
       at most 0.69 %, and the chain gave the same codes and VALID times and
       ratios within 0.004 LSB at the four points (doc/fold.md, extracted
       C/V, 2026-12-24). One chain run at tt took 3.29 min against 3.38.

9 Review of the plan for folding, settling and drawing
------------------------------------------------------

The plan for folded extractions, cheaper offset spreads, the settling row and
the drawing of the hold, the comparator and the array was read before any of
it was built. Its findings and their status are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The fold and the cheaper spreads save about 56 CPU-minutes, not
       enough alone to reach 150 from the 202 to 239 measured.
     - serious
     - The saving is measured and ci-time stays pending with its figure;
       the 150 CPU-minute gate moves to the detector's scheme.
     - CI time record, datasheet section 11
     - Measured, and the gate is met without the detector's work: the
       comparator's and detector's spreads fell from 40.8 and 37.5 to 9.3
       and 10.6 CPU-minutes, the model's benches from 27.4 to 14.7 with the
       cheap comparator bench, and .ci/run took 112.3 to 114.5 CPU-minutes
       (datasheet, section 11). ci-time left signoff/pending.
   * - F2
     - One extraction of the 2,050-unit array takes 16 to 24 minutes of
       Magic, and CI would make it four times.
     - serious
     - One extraction of a test array of its size timed and every CI
       extraction counted before the array is drawn.
     - datasheet section 11
     - Planned with the drawing of the array. Not built yet.
   * - F3
     - A layout fault rebuilt only its layout, so its rows would simulate
       the folded netlist of the unpatched layout.
     - serious
     - One make target lays out, extracts and folds, and every layout
       fault's build calls it.
     - signoff/cv.toml fault, make extract
     - Done. The C/V's planted fault builds through make extract; its
       patched layout fails the match, so the build removes the folded
       netlists (design notes, 10.9), and the lvs check still catches it
       (``signoff run signoff/cv.toml``, SIGNOFF PASS with faults 1 of 1).
   * - F4
     - The settling figure is finer than the chain deck's tolerance on VDET.
     - serious
     - The figure joins make accuracy and agrees with the tight reference
       within 0.01 LSB before its row lands.
     - make accuracy
     - Done. The chain deck's change before the hold and before the
       release agree with the tight reference within 0.0068 LSB at the four
       points (doc/accuracy.md).
   * - F5
     - Longer phases break the wake-up, a uniformly faster ladder raises the
       ripple, and benches carry the frame's counts by hand.
     - serious
     - Wake-up within 317 us, a larger ripple shown harmless, and the
       frame's counts taken from the controller's RTL.
     - chain, make crossings
     - Done. The frame is unchanged, so the first code stays at 317.25 us.
       The ripple rose from 0.97 to 1.04 % at tt and from 1.19 to 1.36 % at
       ff_hot; the detector's code error at every test point meets 0.6 LSB
       at the three corners and the chain reads within ±1 LSB there. Every
       bench takes the frame's counts from the controller's RTL through
       orodic/frame.py and benches/frame.spice.

10 Review of the detector's filter and pre-bias change
------------------------------------------------------

The change to the detector (a lossy-integrator summing stage, a faster ladder,
CHOP at CLK/4 and the clamp's n-well moved to its own source) was read by one
reviewer with no part in it, given the specification, the plan and the change,
before the circuit was designed. The reviewer ran the summing loop with the
proposed capacitor, operating points of the clamp over supply and corners,
and the filter's arithmetic. Its findings and their status are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - A 1.7 pF capacitor across Rf alone raises the summing loop's
       feedback factor from about 0.3 to above 0.85 at high frequency, and
       its phase margin falls to 13.9 degrees at ss, 1.62 V, -40 C with
       passives low (24 to 28 degrees at the other corners).
     - serious
     - Keep the high-frequency feedback factor near today's, or
       re-compensate the summing op-amp, and show at least 45 degrees at
       every corner and crossing.
     - detector_loop, make crossings
     - Fixed. 400 kOhm in series with the 2.5 pF holds the factor near
       0.35 and the Miller capacitor is 0.8 pF: the summing loop reads
       48.7 degrees at that crossing and 59.3 at tt over 0.1 to 0.45 V
       off VCM (design notes, 3.19 and 3.21).
   * - G2
     - With the clamp's n-well on its own source the crossover current no
       longer follows the supply (17.8 to 18.6 nA from 1.62 to 1.98 V) but
       follows the bias current across the resistor corners, while the
       offset's null does not, so the offsets would spread over about
       1.6 mV.
     - serious
     - Make the pre-bias follow what sets the null, and show it with the
       detector bench at every corner and crossing before adopting it.
     - detector, make crossings
     - The n-well change was not built. The pre-bias of design notes 3.16
       stays, and detector_offset stays open at the crossings with its
       figures in signoff/pending.
   * - G3
     - Cutting the crossover current back to about 3 nA with the clamp's
       n-well on P needs a stack about six times larger on each side, whose
       wells would load the half-wave output.
     - moderate
     - Size the stack first and show the half-wave margin with its wells
       at every corner.
     - detector_loop
     - Not built, with G2.

The reviewer found the rest sound: the summing output's peak of 0.47 V above
VCM with the pole, the ripple of the new filter (+0.7 % against the old), its
settling over a 137.5 us phase from the park and from the total level, the
equal chop state at counts 256 and 480 at CLK/4, the current and the
power-down paths.

11 Faults found after landing
-----------------------------

The following table holds faults found in the landed design after its
reviews, one row each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - Clamp loop at 0.4 V below VCM: 1.5 degrees at tt.
     - serious
     - 200 kOhm in series with the clamp.
     - detector_loop, 0.1 to 0.45 V
     - Fixed, at least 49.2 degrees (design notes, 3.21).
   * - H2
     - RST_N falling with PD high since time 0 and CLK stopped left the RTL's
       outputs unknown.
     - minor
     - RST_N gets its own synchroniser and asynchronous set.
     - logic_reset, third controller
     - Fixed, 0 unknown (design notes, 7.3).
   * - H3
     - PD rule one clock early: +9 LSB at ss, 1.62 V, 85 C, x = +0.5.
     - moderate
     - Period ending one rising edge before the peak's edge.
     - chain, PD at 9 us
     - Fixed (design notes, 7.4).
