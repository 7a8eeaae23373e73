.. ==============================================================================
.. datasheet.rst    ORODIC capacitance-to-digital macro
.. ==============================================================================

ORODIC datasheet
================

1 Description
-------------

ORODIC is a SKY130 hard macro that converts a differential-capacitance
pressure sensor into the 10-bit offset-binary code 1024·C1/(C1+C2). The
sensor's common electrode is driven by the system's 1 Vpp, 100 kHz probe sine.
One C/V converter and one precision full-wave detector measure the total C1+C2
and then C1 alone. The total is held on an 8 pF MIM capacitor and buffered as
the reference VREF of a 10-bit charge-redistribution SAR, whose array samples
the C1 voltage directly. Both voltages are measured from VCM, so the gain and
drift of the shared path cancel. The conversion clock is 16 times the probe
frequency and both samples are taken at the probe's positive peak, so the
detector's ripple is the same fraction of both voltages and cancels too. The
macro runs from 1.62 to 1.98 V and from -40 to 85 C on 1.8 V devices, with no
trim.

Every figure in this datasheet names its source. The sign-off run quoted is
``make signoff`` (``signoff run signoff/orodic.toml`` and ``signoff run
signoff/cv.toml``) run by ``.ci/run`` on a fresh clone of commit b825c8e
(2026-12-25, six cores), and the records are those of ``make records`` on the
same tree after it. Where a section quotes an earlier run for comparison, it
names it. The run simulates every analog block as transistors, the C/V
converter from its extracted layout folded to its schematic's devices and the
other blocks from their schematics, and the controller's RTL in Icarus
through d_cosim. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C,
passives low).

2 Pins
------

The macro has the pins in the following table. VDDA and VDDD are held at the
same voltage.

=========== ========= ====================================================
Pin         Direction Function
=========== ========= ====================================================
VDDA        supply    Analog blocks, 1.62 to 1.98 V
VDDD        supply    Controller and switch drivers
VSS         ground    Common ground and substrate
VCM         input     0.9 V zero of both measurements, from a 100 Ohm source
E1, E2      analog    Sensor electrodes of C1 and C2, 10 pF each to ground
CLK         input     1.6 MHz, coherent with the probe
RST_N       input     Asynchronous reset of the controller, active low
PD          input     Power-down, active high, asserted without a clock
CODE[9:0]   output    Latest code, kept through PD, cleared by RST_N
VALID       output    High for one clock when CODE changes
=========== ========= ====================================================

The pins obey the following rules.

- The probe's positive peak falls on a rising CLK edge.
- PD must fall in the clock period that ends one rising edge before an edge
  that carries the probe's positive peak, so that this peak edge is the
  second rising edge after PD falls. PD is synchronised by two registers, so
  that peak edge becomes count 0 of the frame wherever PD falls inside its
  period. On transistors, PD falling one period early fails the
  specification's transfer limit at ss, 1.62 V, 85 C, x = +0.5: the first
  code reads +9 LSB there with passives high (design notes, 7.4).
- PD asserts the power-down state at once, with CLK running or stopped. RST_N
  asserts the same state and also clears CODE.

3 Operation
-----------

The controller counts a 512-clock frame from count 0. The following table
gives the events of the frame at 1.6 MHz. The sensor switches change at probe
zero crossings (4 modulo 16), where the charge on C2 is zero, and both samples
are taken on probe peaks (0 modulo 16).

====== ========== ==================================================================
Count  Time (us)  Event
====== ========== ==================================================================
PD     —          Bias off, switches open, vg, vcv, filter and C_H parked at VCM
0      0          Bias starts (first frame only)
36     22.5       Park released, total phase (s_tot on), C_H tracks (first frame only)
256    160.0      Hold
257    160.6      Array bottom plates released from VCM
258    161.3      Array samples the detector voltage, top plates on VCM
259    161.9      Comparator offset storage on
260    162.5      C1 phase: s_tot off, s_c1 on
463    289.4      Comparator stage 1 released
464    290.0      Comparator stage 2 released
480    300.0      Top plates released
481    300.6      Sampling ends
482    301.3      Bottom plates to VCM
484    302.5      Total phase: s_c1 off, s_tot on
486    303.8      Search, one bit every two clocks, MSB first, half-LSB rounding
506    316.3      CODE updated, VALID high for one clock
507    316.9      Array reset to VCM, C_H tracks again
512    320.0      Next frame, without the park
====== ========== ==================================================================

CHOP runs at CLK/4 while the macro is awake. It changes on falling CLK edges
and is high from the middle of count 4k+1 to the middle of count 4k+3, so it is
low at the rising edge of every count that is a multiple of 4. The first code arrives 316.3 us after
count 0, and codes then repeat every 320 us.

4 Electrical characteristics
----------------------------

The following table gives the rows of the specification and of the blocks
with their least, typical and greatest figures over the corners of each row,
from the sign-off run of commit b825c8e. Typical is tt, and a range where tt
has several test points. A row that the specification states at one corner
has that corner alone. The status is the sign-off tool's. Its "schematic"
means that not every block is drawn: the C/V converter is simulated from its
extracted layout wherever a bench holds it and the other blocks from their
schematics. The controller's rows come from its RTL, its netlist and the
routed flow.

.. include:: rows.rst

Every row is met, and the run's last line is SIGNOFF PASS for both
configurations. The detector's rows are not met at three crossings of the
ranges, which no sign-off row covers; section 12 gives them.

4.1 Transfer error
~~~~~~~~~~~~~~~~~~

The transfer error is the first code after power-down release less
1024·C1/(C1+C2), with C1 = 3 pF/(1+x) and C2 = 3 pF/(1-x). The following
table gives it from the ``chain`` bench of the sign-off run of b825c8e, with
the row transfer_error_low_supply at ff, 1.62 V, 85 C with passives low
(ff_hot's passives) beside it. The detector's own code error at tt reads
-0.40, -0.56 and -0.26 LSB at x = +0.5, 0 and -0.5, and the codes at tt are
255, 511 and 768.

==================== =========== =========== ===========
Corner               x = -0.5    x = 0       x = +0.5
==================== =========== =========== ===========
tt                   +0 LSB      -1 LSB      -1 LSB
ss_cold              +1 LSB      +1 LSB      +1 LSB
ff_hot               -1 LSB      -1 LSB      -1 LSB
ff_hot at 1.62 V     —           —           +4 LSB
==================== =========== =========== ===========

The chain at the four crossings of the ranges that ``make crossings`` runs
(ss_cold, ff at 1.62 V and 85 C with passives low, ss at 1.62 V and -40 C
with passives low, and ff at 1.98 V and 85 C with passives high) reads -1 to
+4 LSB (doc/crossings.md, ``make crossings`` on 3d724b2, extracted C/V): the
detector's crossover at 1.62 V and 85 C gives the +4 LSB (section 12). ss at
1.62 V and 85 C is not among them. There, with passives high, one chain run
reads +7 LSB at x = +0.5 (design notes, 3.21).

The figure shows the transfer error against x from the model over 33 values
of x (``model_sweep``, with the block parameters of each corner from the
sign-off run of b825c8e and the extracted C/V), as the model's codes (steps)
and its unquantised code (lines), with the transistor points of the
``chain`` bench of that run as circles. It is made by ``doc/plots/make_plots.py``.

.. image:: plots/transfer_error.png

The model's nonlinearity is the largest distance of its unquantised code from
the straight line through its values at x = -0.5 and +0.5, in LSB, so that
gain and offset are removed. It is 0.107 LSB at tt, 0.090 LSB at ss_cold and
0.083 LSB at ff_hot (``model_sweep``, stretch row model_linearity, limit 1
LSB; 0.117, 0.081 and 0.123 LSB in the run of aecefbd, before the clamp's
series resistor). Over the 33 points the model's code differs from the ideal
by at most 0 LSB at tt and ff_hot and 1 LSB at ss_cold.

4.2 Mismatch
~~~~~~~~~~~~

Over ten fixed mismatch seeds at tt the chain's transfer error has a sigma of
0.94 LSB at x = +0.5 (row mismatch_spread, stretch, limit 2 LSB; 0.82 LSB in
the run of aecefbd, before the clamp's series resistor). Ten quantised codes
scatter this much about the model's 0.97 LSB over 1,000 draws
(doc/records.md). It is 0.52 LSB at x = -0.5 (row mismatch_spread_low, run
by ``make records`` on b825c8e, doc/records.md), against the model's
0.43 LSB. The block offsets' sigmas over 30 fixed seeds are 0.431 mV for the
detector, 0.0045 mV for the hold and 0.088 mV for the comparator, against
budgets of 0.5, 0.5 and 0.25 mV (section 5.5). The model's mean error over
the draws is -0.365 LSB at x = +0.5, where the detector's own code error at
tt is -0.40 LSB. The figure sets the model's transfer error over 1,000 draws
of those offsets (doc/records.md) beside the chain's ten seeds at each end,
all from the sign-off run of b825c8e and ``make records`` after it.

.. image:: plots/mismatch.png

5 Offset cancellation
---------------------

No trim is allowed, so every offset that reaches the code is either chopped or
stored in every frame. The flip-around hold cancels the buffer's offset, the
comparator stores its own while the array samples, and both detector op-amps
are chopped. Nothing is set per part.

5.1 Detector
~~~~~~~~~~~~

Both rectifier op-amps (the half-wave stage and the summing stage) are chopped
by CHOP at CLK/4. The controller changes CHOP on falling CLK edges while the
macro is awake, so its transitions fall half a clock away from every frame
event, and CHOP is low at the rising edge of every count that is a multiple of
4. The hold (count 256) and the top-plate release (count 480), 56 chop periods
apart, therefore see the same chop state. In PD, CHOP is held low.

Each op-amp keeps its two-stage Miller topology. An input chopper of four
low-Vt switches ahead of the pair exchanges the pair's gates between the two
inputs. An output chopper of four transmission gates in the first stage
exchanges which pair drain is the PMOS mirror's diode and which drives the
second stage, so the offsets of the pair and of the mirror are both modulated
and are demodulated at the first-stage output. The output chopper uses
transmission gates because the mirror node moves from about 0.77 V at ss_cold
to 1.46 V at ff_hot. Every chopper switch is sized by its on-resistance at
ss_cold.

Each probe half-period is 8 clocks and holds exactly two chop periods, so the
linear part of an op-amp offset adds nothing to the mean of either half,
whichever diode conducts. What is left is a square wave at 400 kHz, which the
summing stage's pole and the RC² attenuate to about 2·10⁻³ at the sampling
instants, equal at 256 and 480.

The summing stage is a lossy integrator: 2.5 pF in series with 400 kOhm lie
across its 1.2 MOhm feedback resistor, a pole at 4 us with a zero at 1 us. Its
output carries the mean of the full-wave signal and a third of its ripple, so
it peaks about 0.47 V above VCM at the largest input instead of 0.6 V, which
keeps the top levels uncompressed at 1.62 V. The RC² behind it (120 kOhm and
32 pF, then 600 kOhm into the 8 pF load) then settles on a slowest pole of
7.2 us at tt. VDET's change over the last probe period of each 137.5 us
phase is at most 0.031 LSB at the three corners (row settling, sign-off run
of b825c8e). The ripple is 1.04 % at tt and 1.35 % at ff_hot, the same
fraction of both voltages at the sampling instants, and the detector's code
error at the three test points stays within 0.6 LSB (design notes, 3.19).

Three parts of the detector's offset are not chopped and are bounded by
design.

- The second stage's gate voltage against the mirror's, and the sink's current
  against the tail's, reach the input divided by the first-stage gain A1. The
  first stage therefore has A1 of at least 150 at every corner (long pair and
  mirror devices, pfet_01v8_lvt mirror so that the pair keeps at least 0.3 V
  of drain-source voltage at ss_cold), and the second-stage device has the
  mirror's length and current density, with exact unit ratios for the sink
  and tail mirrors.
- Both rectifier crossings (counts 4 and 12 modulo 16) fall in the same chop
  state, so an op-amp's raw offset δ shifts them and adds about 1.1·δ²/Vp at
  VDET whatever its sign. The half-wave op-amp's unchopped offset is therefore
  held to σ ≤ 1.5 mV by area (low-Vt pair devices of about 40 µm² and mirror
  devices of about 100 µm²).
- The diode crossover. The MOS diodes of the half-wave stage are pre-biased
  near conduction by a stack between the op-amp's two output nodes, made of
  one pfet_01v8_lvt diode and one nfet_01v8_lvt diode, the same types as the
  clamp and the rectifying diode. The pre-bias follows their thresholds over
  process and temperature, and no resistor or other unlike device sets it.
  It does not follow mismatch, so the two diodes and the two stack devices are
  sized for σ ≤ 5 mV of the stack voltage against the diodes' sum (nfet_01v8_lvt
  of at least 2.4 µm², pfet_01v8_lvt of at least 10 µm²), and the stack's
  ratio keeps 3σ of that spread clear of the region where both diodes conduct.

The half-wave stage has a gain of 0.5, so its output swings at most 0.2 V from
VCM for 0.4 V at vcv. The clamp diode has 200 kOhm in series, as the
rectifying diode has R2 in its loop. Its transconductance follows its
current, and at its peak of about 0.5 uA the diode alone would take the clamp
loop's feedback factor near one, where the op-amp's output pole leaves no
phase. The resistor lifts PH by up to 0.1 V at that peak, and the output nodes
stay at least 0.09 V inside the rails at ss_cold. There the half-wave
op-amp's gain at 1 MHz falls at the clamp's peak, from 14.0 at 0.1 V to 8.9
at 0.4 V (``detector_loop``), where it was 13.3 without the resistor. Over
0.1 to 0.45 V that gain is at least 14.0 at tt and 17.1 at ff_hot, so the
stage's GBW lies under the 20 MHz of the plan. The summing stage takes VIN
with a weight of 1.5 and the half-wave output with a weight of 6, so the
detector's gain G is 1.5.

The detector is measured on one instance at vcv amplitudes of 0.1, 0.15, 0.3
and 0.4 V. Its offset at VDET is the intercept of the 0.1 V and 0.4 V levels,
with targets of σ ≤ 0.5 mV over 30 fixed seeds and ±0.3 mV systematic at every
corner. Because the crossing terms depend on amplitude, the bench also prints
the detector's own code error 1024·V1/Vt at the amplitude pairs of the three
test points (0.1/0.4, 0.15/0.3 and 0.3/0.4 V).

The chopped op-amps' residual input-referred offset exceeds 0.03 mV at ss_cold
and ff_hot. The offset reads -0.194, +0.199 and +0.194 mV at tt, ss_cold and
ff_hot, and the detector's code error at the three test points at most
0.56 LSB (``detector`` bench of the sign-off run of b825c8e, schematic), but
not at the crossings of the ranges, where the diodes' crossover current
follows the supply and temperature (section 12). Over 30 fixed seeds at tt
its offset has a sigma of 0.431 mV.

The ``detector_loop`` bench reads the loop gains of both half-wave loops and
of the summing loop with the input held 0.1, 0.2, 0.3, 0.4 and 0.45 V from
VCM, in both chop states, since the diodes' transconductance follows their
current and the C/V swings up to 0.43 V at ff_hot. The following table gives
the worst phase margin of each loop over those levels in the sign-off run of
b825c8e (schematic) and over the four crossings of ``make crossings`` on
3d724b2.

============================== ========== ========== ========== ===========
Loop                           tt         ss_cold    ff_hot     Crossings
============================== ========== ========== ========== ===========
Clamp (PH to NH)               54.0 deg   63.0 deg   49.2 deg   48.2 deg
Rectifier (QH to HW and NH)    73.1 deg   72.1 deg   70.8 deg   59.3 deg
Summing                        59.3 deg   64.7 deg   52.4 deg   48.7 deg
============================== ========== ========== ========== ===========

The clamp loop's worst level is 0.45 V, and the summing loop's worst crossing
is ss, 1.62 V, -40 C with passives low.

5.2 Comparator
~~~~~~~~~~~~~~

Two resistively loaded preamplifier stages, with gains of about 8 and 12 and
about 100 together, sit ahead of the StrongARM latch, and each stores its own
output offset. Stage 1's outputs reach stage 2's gates through coupling
capacitors, and stage 2's outputs reach the latch's gates the same way.
During storage the far plates of both pairs of capacitors are held at VCM by
low-Vt switches, and both comparator inputs (TOP and its replica TOPR) sit at
VCM on the top-plate switches, so each capacitor stores its stage's output
offset.

Storage runs from count 259 while the array samples. Stage 1's storage
switches open at count 463 and stage 2's at count 464, which is a multiple of
16 like the release at 480. The array's 200 kHz sampling current through the
top-plate switch, and its drop there, are then the same at the last storage
instant and at the sampling instant. Stage 2 stores the injection of stage 1's
release. The top plates stay on VCM until count 480. The latch's offset then
reaches the input divided by about 100, and stage 2's release injection
divided by the same. Two stages between the latch and the top plate keep the
kickback off TOP. The comparator's output latch has a defined state in PD.
The target is an input-referred offset with σ ≤ 0.25 mV over 30 fixed seeds,
measured with the array in its sequence (sample, release, search).

5.3 Reference hold
~~~~~~~~~~~~~~~~~~

The hold is the flip-around hold of ORODIC architecture, section 4. In track,
the buffer's non-inverting input is on VCM and its unity-gain switch joins its
output to its inverting input, which is C_H's top plate, while C_H's bottom
plate is on VDET. At count 256 TRK opens the unity-gain switch with the top
plate at VCM plus the buffer's offset, so its injection does not depend on the
signal. About 1 ns later, through a kit delay cell in the switch drivers, the
bottom plate leaves VDET for the buffer's output. Charge on the top plate is
conserved, so VREF equals the tracked VDET with the buffer's offset removed.
The buffer's inputs stay at VCM, so its mirror is standard-Vt, with a length
near 1 µm so that the pair stays out of triode at ss_cold. Both plates of C_H
are parked at VCM in PD.

5.4 SAR array
~~~~~~~~~~~~~

Every unit capacitor of the array and of the replica top plate is its own
instance, so each carries its own mismatch draw.

5.5 Offset budget
~~~~~~~~~~~~~~~~~

An offset δ common to both detector voltages moves the code by
1024·δ·(Vt − V1)/Vt², a comparator offset by 1024·δ/Vt, and an offset of the
held reference alone by 1024·δ·V1/Vt². With the levels of ORODIC
architecture, section 3 (Vt = 0.382 V, V1 = 0.095 V at x = +0.5 and 0.286 V at
x = −0.5), the weights and the budget are the following.

=========================== ======== ============ ============ ============ ============
Offset σ                    Budget   LSB/mV +0.5  LSB at +0.5  LSB/mV −0.5  LSB at −0.5
=========================== ======== ============ ============ ============ ============
Detector, at VDET           0.5 mV   2.0          1.00         0.67         0.34
Comparator, input-referred  0.25 mV  2.7          0.67         2.7          0.67
Buffer and hold, at VREF    0.5 mV   0.67         0.34         2.0          1.00
Array units                          —            0.1          —            0.1
Root of squares                                   1.26                      1.26
3σ                                                3.8                       3.8
=========================== ======== ============ ============ ============ ============

The detector's 0.5 mV is shared among its parts as the following table gives,
as σ at VDET. The noise gains are the time averages of the rectifier, 3.5 for
the half-wave op-amp and 4.5 for the summing op-amp.

=================================================== =========
Part of the detector's offset                       σ at VDET
=================================================== =========
Chopped residue of both op-amps                     0.05 mV
Second stage through A1 ≥ 150, both op-amps         0.25 mV
Crossing shift, δ ≤ 1.5 mV σ (one-sided)            0.05 mV
Diode crossover, σ(ΔV) ≤ 5 mV                       0.17 mV
Root of squares                                     0.31 mV
=================================================== =========

The 3σ of 3.8 LSB at both ends lies inside the 6 LSB of the specification's
stretch row, and the detector's parts leave 0.2 mV of its 0.5 mV as margin.

6 Blocks
--------

The following table gives each block's main figures at tt from its own bench
in the sign-off run (schematic, except cv, which is extracted), and its supply
current.

=========== ================================================================= ========
Block       Figures at tt                                                      Current
=========== ================================================================= ========
bias        2.02 uA per output, 1.53 uA at ss_cold, start-up 8.6 us            11.9 uA
cv          GBW 9.64 MHz, phase margin 66.3 deg, Rf 3.3 MOhm, Cf 10 pF         31.9 uA
detector    chopped, offset at VDET -0.19 mV, sigma 0.431 mV, ripple 1.04 %    20.1 uA
refhold     flip-around hold, offset sigma 0.0045 mV, pedestal at most 0.033   12.2 uA
sar_dac     1024 units of 7.84 fF, each its own instance, replica top plate    0
comparator  two stages with offset storage, gain 99 to 102, sigma 0.088 mV     6.2 uA
=========== ================================================================= ========

The block currents include the current that each draws from the bias, and the
bias figure includes its outputs. The offsets' sigmas come from 30 fixed
mismatch seeds, the hold's pedestal is in mV over the three corners, and the
comparator's gain is its preamplifiers' over the three corners.

7 Real-number model
-------------------

7.1 Equations
~~~~~~~~~~~~~

The model (model/orodic_model.sv) is a real-number SystemVerilog model of the
analog chain. It runs in Icarus beside the controller's RTL and takes every
switch event from it, so the model and the macro share one sequence. It works
in steps of 25 ns and follows these equations.

- C/V converter. The op-amp is A(s) = A0/(1 + s·A0/ωu). At the virtual ground
  E1 the sensor delivers Yin·vP and the node sums Ysum, so
  vo = -vP·Yin/(Yf + Ysum/A) with Yf = 1/Rf + s·Cf. In the total phase C2
  reaches E1 through s_tot (600 Ohm) with E2's own 10 pF, and in the C1 phase
  E2 is held at VCM. A change of phase at a probe phase where the two steady
  states differ leaves the difference on Cf as a DC step, which decays with
  Rf·Cf.
- Detector. The rectifier gives G(1 + gain error) times the mean m of
  ``|a·cos + d|`` over a probe period, (2/π)(√(a² − d²) + d·asin(d/a)), plus its
  offset at VDET. The summing stage passes m as k·m + (1 − k)·u, where
  (Rf + Rs)·Cs·du/dt = m − u and k = Rs/(Rf + Rs). The RC² ladder (R1, C1, R2
  and the 8 pF load) settles to that, and the ripple at twice the probe
  frequency has the bench's size and the phase of the summing stage and the
  ladder.
- Hold. VREF − VCM is VDET at the hold plus the hold's offset, which includes
  its pedestal, taken linearly between the bench's levels of 0.05 and 0.38 V.
- Array and comparator. The array holds VDET at the top-plate release. A trial
  is kept when VDET − VCM less the comparator's offset exceeds
  (trial − 0.5)·(VREF − VCM)/1024. The comparator's offset is taken linearly
  between the bench's transitions at codes 0 to 1 and 1022 to 1023.

7.2 Parameters
~~~~~~~~~~~~~~

The model's parameters come from block benches run at the same corner inside
the ``model`` and ``model_sweep`` benches, through the run's own models and
netlists. The following table gives them at the three corners of the
``model_sweep`` runs of the sign-off run.

========================================= ============= ============= =============
Parameter (bench)                         tt            ss_cold       ff_hot
========================================= ============= ============= =============
Op-amp DC gain, dB (cv_loop)              70.24         67.90         71.25
Op-amp GBW, MHz (cv_loop)                 9.64          8.22          11.82
Rf, MOhm (passives)                       3.292         3.522         3.001
Cf, pF (passives)                         10.06         11.26         8.92
Summing unit Rs, kOhm (passives)          199.0         212.9         181.4
Summing capacitor Cs, pF (passives)       2.528         2.833         2.238
Ladder R1, kOhm (passives)                120.0         128.4         109.3
Ladder C1, pF (passives)                  32.08         35.82         28.51
Ladder R2, kOhm (passives)                599.1         641.0         546.2
Load at VDET, pF (passives)               8.04          8.99          7.13
Detector offset at VDET, mV (detector)    -0.194        +0.199        +0.194
Detector gain error, % (detector)         -0.85         -0.86         -1.14
Detector ripple, % (detector)             1.04          0.80          1.35
Hold offset at 0.95 V, mV (refhold)       -0.0021       -0.0006       -0.0023
Hold offset at 1.28 V, mV (refhold)       -0.0207       -0.0334       -0.0192
Comparator offset, code 0 to 1, mV        -0.0088       -0.0049       -0.0225
Comparator offset, 1022 to 1023, mV       +0.0107       +0.0107       +0.0010
========================================= ============= ============= =============

The comparator's offsets come from the comparator_spread bench. The hold's
offsets are VREF less the tracked VDET, so they include the pedestal and the
droop to the check instant.

7.3 Agreement and records
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench runs the block benches, the model and the chain on
transistors at the same x and prints the model's code less the transistors'
code. In the sign-off run it reads +0, +1 and +1 LSB at x = -0.5, 0 and +0.5
at tt (row model_agreement, ±2 LSB): the transistors read 511 and 255 at
x = 0 and +0.5, where the detector's own code error at tt is -0.56 and
-0.40 LSB (section 5.1), and the model, which takes the detector's offset as
one intercept, reads 512 and 256.

Records too long for CI run on the model with ``make records`` and are kept in
doc/records.md with their run. The model's error over the 16 clock periods in
which PD can fall, its transfer error over 1,000 offset draws, and the chain's
mismatch at x = -0.5 are given there. In ``make records`` on b825c8e the
model's first code reads +0 LSB at x = +0.5 and -0.5 for PD falling in any
of the 16 periods. That table holds for the model only: on transistors, PD
falling one period early fails the transfer limit at ss, 1.62 V, 85 C,
x = +0.5 (section 2).

8 Controller
------------

The controller (rtl/orodic_ctrl.sv) is synthesisable SystemVerilog. PD and
RST_N each have a two-register synchroniser with an asynchronous set of its
own, so either one parks the macro at once, whatever the other did before,
and the controller wakes at the second rising CLK edge after the later of the
two is released. Its testbench (benches/logic) runs it around the model in
Icarus and checks every output against the frame table at every clock, the
hold and top-plate release on multiples of 16, the sensor switches on counts
4 modulo 16, the SAR search against the model's comparator over eleven frames
from code 0 to 1023, VALID and CODE, PD raised mid-frame with CLK stopped, the
PD release window and RST_N. A reset test runs three controllers, with PD
low, PD tied high and PD a variable that is high from its declaration and so
never changes, lets RST_N fall with CLK stopped, and counts every output bit
that is X or Z after it. The ``logic`` bench runs both on the RTL and on a
netlist that it synthesises itself with Yosys onto sky130_fd_sc_hd, simulated
with the kit's cell models.

In the sign-off run the ``logic`` bench reads 0 failures and 0 unknown
outputs on the RTL and on the netlist (rows logic_bench and logic_reset). Its
planted fault moves the top-plate release to count 481 (the review's R7 case)
and is caught by logic_bench.

The ``flow`` bench runs the kit's stock OpenROAD flow on the controller
(flow/) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners and a 5 % derate, then the flow's KLayout DRC with its
front-end rules turned on. The clock is constrained at 50 ns (20 MHz), 12.5
times the product's 1.6 MHz. The following table gives its figures.

====================================== ========== ========== ========
Figure                                 Slow       Fast       Limit
====================================== ========== ========== ========
Setup slack at 50 ns, 5 % derate       12.65 ns   13.99 ns   0 ns
Hold slack, 5 % derate                 0.427 ns   0.118 ns   0 ns
====================================== ========== ========== ========

The routed controller has 325 cells besides fill and tap cells, and 0
detailed-routing, antenna and DRC violations. Its power, from the flow's
report with the clock at the product's 625 ns and the tool's default
switching activity, is 9.53 uW at the higher of the two corners (fast).

9 Layout
--------

The C/V converter (op-amp, switches, Rf and Cf) is drawn by layout/cv.py
around a common-centroid input pair and passes DRC and LVS in
``signoff run signoff/cv.toml``. The figure is made by
``doc/plots/make_layout_plot.py`` from ``build/gds/cv.gds``.

.. image:: plots/cv_layout.png

10 Curves
---------

The first figure shows the first conversion after PD release at tt, x = +0.5,
from the ``chain`` bench run by ``signoff sim`` on the tree of b825c8e
(schematic with the extracted C/V), which reads the sign-off run's code. The second shows the C/V loop gain in both phases at x = -0.5 and +0.5
at every corner, from the ``cv_loop`` bench of ``signoff run
signoff/cv.toml`` (extracted) in the sign-off run of b825c8e. Both are made
by ``doc/plots/make_plots.py``.

.. image:: plots/chain_frame.png

.. image:: plots/cv_loop_gain.png

11 Verification run time
------------------------

CI runs ``.ci/run`` on a machine that may have only 2 cores and gets 120
minutes there, so its budget is 150 CPU-minutes (user plus system time) and
100 minutes of wall time on two cores. Two fresh clones of commit b825c8e with
an empty HOME ran ``/usr/bin/time -v bash .ci/run`` side by side on
2026-12-25, one under ``taskset -c 0,1`` (two cores, ``nproc`` reads 2) and one
under ``taskset -c 2-7`` on the six other cores. The following table gives
both, beside the runs of aecefbd in the same set-up.

================================= ============ ============ ==============
Run                               CPU-minutes  Wall (min)   Exit
================================= ============ ============ ==============
b825c8e, six cores                101.4        18.4         0, SIGNOFF PASS
b825c8e, two cores                94.3         48.3         0, SIGNOFF PASS
aecefbd, six cores                96.3         17.4         0, SIGNOFF PASS
aecefbd, two cores                96.4         49.5         0, SIGNOFF PASS
================================= ============ ============ ==============

Both runs of b825c8e meet the budget, both configurations read SIGNOFF PASS,
and the two runs gave the same figures. Fresh clones of a020928 and 517a0d5,
which differ only in documents, took 216.9 and 239.4 CPU-minutes, so a figure
moves by about 10 % from run to run on this machine.

The following table gives the CPU time by bench of the six-core run of
b825c8e beside that of aecefbd, from the time stamps of each run's command
and log files in ``build/signoff`` (``make runtime``, which writes every
bench, corner and seed into doc/runtime.md). A run is one ngspice process on
one thread, so its wall time is its CPU time. The model benches run a few
processes at once, so their figures are wall time and a little under their
CPU time.

=============================================== ====== ========== ========== ===========
Bench and corners                               Runs   aecefbd    b825c8e    Per run
=============================================== ====== ========== ========== ===========
chain, tt: three test points and ten seeds      13     25.6       24.3       1.9
chain, ss_cold and ff_hot, three test points    6      13.1       11.8       2.0
chain, ff_hot at 1.62 V, x = +0.5               1      1.7        2.3        2.3
chain_early, tt                                 1      2.0        2.0        2.0
model, tt: chain and five block benches         3      8.4        9.1        3.0
model_sweep, three corners: five block benches  3      4.7        5.8        1.9
comparator offset spread, tt: 30 seeds          30     11.2       13.8       0.46
detector offset spread, tt: 30 seeds            30     6.8        7.0        0.23
detector, three corners                         3      2.1        2.2        0.73
detector, planted fault at three corners        3      1.8        1.9        0.63
refhold, 30 seeds and three corners             33     9.7        11.5       0.35
flow (several threads)                          1      5.9        4.9        4.9
powerdown, ff_hot                               1      1.0        0.8        0.8
Every other bench, extraction, DRC and LVS      37     3.3        4.9        -
Total of the runs                               165    97.3       102.3      -
=============================================== ====== ========== ========== ===========

The clamp's series resistor and the stack's one PMOS unit fewer leave every
bench's cost where it was, within the spread of a run: the comparator's and
the hold's benches, whose circuits did not change, moved by as much. The
rectifier loop bench now reads five input levels in place of one and takes
1.9 minutes over its three corners against 0.5 (1.5 at ss_cold), which is
most of the growth of the last group. One chain run at tt, x = +0.5, alone on an idle core, takes 52 to 72 s
of one thread (design notes, 10.13), within the 1.5 minutes aimed at. The
detector's offset benches end at the controller's hold, so its spread bench
takes under 0.25 minutes a seed.

Every block still to be drawn adds its extraction to every run that holds it.
Folded, the C/V's extraction simulates 20 MOSFETs for its schematic's 19, and
its 446 wiring capacitors cost about a quarter of its MOSFETs' load at 0.02 us
a capacitor against 1.9 us a MOSFET and iteration (design notes, 10.1), so it
grows by about 1.3 times. The following table gives the allowance of each
block if its extraction grows as the C/V's did, as 72 % of the CPU time of
each bench that holds the block (run of 055311e), times the block's share of
that bench's MOSFETs, times 0.3. It is an estimate from device counts, not a
simulation, and it counts no wiring of the array's 2,050 units, whose test
extraction is timed before the array is drawn.

=========== ========== ================================================== ============
Block       MOSFETs    Benches that hold it                               Allowance
=========== ========== ================================================== ============
detector    313        chain, detector, detector_spread                   +8.7 CPU-min
refhold     68         chain, refhold                                     +2.7 CPU-min
sar_dac     61         chain, comparator_spread                           +2.0 CPU-min
comparator  47         chain, comparator_spread, comparator               +1.7 CPU-min
bias        14         chain and every block bench                        +1.1 CPU-min
=========== ========== ================================================== ============

The allowances sum to about 16 CPU-minutes, against 308 at the unfolded growth
of the C/V (3.37 times). With the 101.4 CPU-minutes of the six-core run of
b825c8e the budget then leaves about 33 CPU-minutes for the array's wiring.

12 Open items
-------------

Two items stand in ``signoff/pending``. The first is the crossings of the
ranges, which no sign-off row covers. ``make crossings`` runs four of them: ss_cold, ff at
1.62 V and 85 C with passives low, ss at 1.62 V and -40 C with passives low,
and ff at 1.98 V and 85 C with passives high (doc/crossings.md, run on
3d724b2, every block on its schematic but the C/V, which is extracted). ss at
1.62 V and 85 C is not among them.

- The detector's offset reads +2.24 mV at ff, 1.62 V, 85 C, +0.81 mV at ss,
  1.62 V, -40 C with passives low and -0.51 mV at ff, 1.98 V, 85 C with
  passives high, against ±0.3 mV, and its code error misses 0.6 LSB at seven
  of the nine test points there, up to +4.60 LSB at x = +0.5 at ff, 1.62 V,
  85 C. At ss, 1.62 V, 85 C with passives high the detector bench reads
  +2.64 mV (design notes, 3.21). The cause is the pre-bias stack's crossover
  current through R2, which follows the supply and temperature through body
  effect (design notes, 3.16 to 3.18). Three attempts are recorded (design
  notes, 3.16, 3.17 and 3.19), and the clamp's n-well change of the third
  was reviewed and not built (design review, section 10, G2).
- VDET's change over the last probe period reaches 0.065 LSB at x = 0 and
  0.058 LSB at x = +0.5 at ss, 1.62 V, -40 C with passives low, against
  0.05 LSB; there it still creeps with the C/V's Rf·Cf in the total phase.
- The chain reads -1 to +4 LSB over the four crossings, within the
  specification's 8 LSB; the +4 LSB at ff, 1.62 V, 85 C, x = +0.5 is past
  the plan's aim of 3 LSB, and the sign-off row transfer_error_low_supply
  runs that point in CI (+4 LSB in the run of b825c8e). At ss, 1.62 V, 85 C
  with passives high one chain run reads +7 LSB at x = +0.5 (design notes,
  3.21).

Read from 0.1 to 0.45 V off VCM, the rectifier loops' phase margin is at
least 48.2 degrees at the four crossings (the clamp loop at ff, 1.62 V,
85 C), and the summing loop keeps 48.7 degrees at ss, 1.62 V, -40 C with
passives low. The array's leak into VDET is at most 0.033 nA.

The second is the record of ``make spread-check`` on e97c027 (doc/spreads.md),
which does not accept the detector's cheap spread bench: with both benches
side by side on six cores it took 0.36 of the full bench's time a seed
against a third, while every offset agreed within 0.4 uV. Alone on one core
the ratio is 0.25 (design notes, 10.14).

The CI budget of 150 CPU-minutes and 100 minutes on two cores is met
(section 11).
