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
       and RfCf is 26.8 us. The model is not built yet.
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
     - Done in the controller. The logic bench is not built yet.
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
     - Open. The comparator now has a preamplifier, whose gain divides the
       latch's offset.
   * - R11
     - 25 chain runs at 5 minutes each do not fit 30 minutes of CI.
     - moderate
     - One chain run in at most 3.5 minutes on one thread.
     - CI log
     - A chain run takes 1 min 44 s of one thread at tt (x = +0.5), and the
       whole .ci/run on a fresh clone 6 min 1 s on 8 cores.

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
     - PD must fall in the clock period that ends two rising edges before an
       edge that carries the probe's positive peak, which makes that edge
       count 0.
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
