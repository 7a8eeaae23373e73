.. ==============================================================================
.. datasheet.rst    ORODIC capacitance-to-digital macro
.. ==============================================================================

ORODIC datasheet
================

1 Description
-------------

ORODIC is a SKY130 hard macro that converts a differential-capacitance
pressure sensor into the 10-bit offset-binary code 1024·C1/(C1+C2). One C/V
converter and one precision full-wave detector measure the total C1+C2 and
then C1 alone. The total is held on an 8 pF MIM capacitor and buffered as the
reference VREF of a charge-redistribution SAR, whose array samples the C1
voltage directly. Both voltages are measured from VCM, so the gain and drift
of the shared path cancel. The conversion clock is 16 times the probe
frequency and both samples are taken at the probe's positive peak, so the
detector's ripple is the same fraction of both voltages and cancels too.

Every figure in this datasheet is from the schematic, with all analog blocks
as transistors and the controller's RTL in Icarus through d_cosim, in the
sign-off run of 2026-12-23 (``signoff run signoff/orodic.toml``) unless a
block bench is named. No block is drawn yet.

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
CODE[9:0]   output    Latest code
VALID       output    High for one clock when CODE changes
=========== ========= ====================================================

The probe's positive peak must fall on a rising CLK edge, and PD must fall in
the clock period that ends two rising edges before such an edge. That edge is
count 0 of the frame.

3 Operation
-----------

The controller counts a 512-clock frame from count 0. The following table
gives the events of the frame. Switching of the sensor happens at probe zero
crossings (4 modulo 16), where the charge on C2 is zero, and both samples are
taken on probe peaks (0 modulo 16).

====== ==================================================================
Count  Event
====== ==================================================================
PD     Bias off, switches open, vg, vcv, filter and C_H parked at VCM
0      Bias starts
36     Park released, total phase (s_tot on), C_H tracks (first frame only)
256    Hold
257    Array bottom plates released from VCM
258    Array samples the detector voltage, top plates on VCM
260    C1 phase: s_tot off, s_c1 on
480    Top plates released
481    Sampling ends
482    Bottom plates to VCM
484    Total phase: s_c1 off, s_tot on
486    Search, one bit every two clocks, MSB first, with half-LSB rounding
506    CODE updated, VALID high for one clock
507    Array reset to VCM, C_H tracks again
====== ==================================================================

The first code arrives 506 clocks (316.3 us) after count 0, and codes then
repeat every 320 us. Section 5.5 gives the events that offset cancellation
adds to the frame (chopping, the flip of the hold and the comparator's
storage).

4 Characteristics
-----------------

The following table gives the transfer error, the code less 1024·C1/(C1+C2)
with C1 = 3 pF/(1+x) and C2 = 3 pF/(1-x), for the first code after power-down
release. Each figure comes from one ``chain`` run of ``signoff sim`` of
2026-12-23, with every block from its schematic except the C/V converter,
which is simulated from its extracted layout.

========= =========== =========== ===========
Corner    x = -0.5    x = 0       x = +0.5
========= =========== =========== ===========
tt        0 LSB       0 LSB       0 LSB
ss_cold   +1 LSB      +1 LSB      +1 LSB
ff_hot    -1 LSB      -1 LSB      0 LSB
========= =========== =========== ===========

Released at 8.8 us instead of 9 us, early in the permitted clock period, the
macro gives the same code, 256 (0 LSB), at tt, x = +0.5 (``chain_early``).

Over ten fixed mismatch seeds at tt, the transfer error has a sigma of
1.42 LSB at x = +0.5 (errors from -1 to +3 LSB) and 0.42 LSB at x = -0.5
(0 to +1 LSB), from the same kind of runs.

The following table gives the other rows of the specification and of the
blocks, with the run that gave each figure.

==================================== ========== ============ ============= ==========================
Row                                  Limit      Figure       Where         Run
==================================== ========== ============ ============= ==========================
Wake-up to the first code in limit   500 us     317.3 us     every corner  chain
Active supply current, VDDA and VDDD 120 uA     75.4 uA      tt            chain
Power-down current, VDDA and VCM     100 nA     21.9 nA      ff_hot        powerdown, schematic
C/V loop phase margin                55 deg     62.3 deg     ff_hot        cv_loop, extracted
C/V op-amp gain-bandwidth            9 MHz      9.64 MHz     tt            cv_loop, extracted
Rectifier loop phase margins         45 deg     47.9 deg     ff_hot        detector_loop, schematic
Buffer phase margin, track           55 deg     80.3 deg     ss_cold       buffer_loop, schematic
Buffer phase margin, hold            55 deg     72.9 deg     ss_cold       buffer_loop, schematic
Bias start-up                        20 us      10.8 us      ss_cold       bias_start, schematic
Detector offset at VDET              ±0.3 mV    +0.445 mV    ss_cold       detector, schematic
Hold pedestal                        0.1 mV     0.041 mV     crossings     refhold, schematic
Comparator decision at 0.1 LSB       100 ns     2.1 ns       crossings     comparator, schematic
==================================== ========== ============ ============= ==========================

The detector's offset misses its ±0.3 mV at ss_cold (+0.445 mV, about
0.9 LSB at x = +0.5) and at the crossings of the ranges (section 8). The
chain at ss_cold still reads within 1 LSB.

5 Offset cancellation
---------------------

No trim is allowed, so every offset that reaches the code is either chopped or
stored in every frame. The flip-around hold cancels the buffer's offset, the
comparator stores its own while the array samples, and both detector op-amps
are chopped. Nothing is set per part.

5.1 Detector
~~~~~~~~~~~~

Both rectifier op-amps (the half-wave stage and the summing stage) are chopped
by CHOP at CLK/2. The controller toggles CHOP on every falling CLK edge while
the macro is awake, so its transitions fall half a clock away from every frame
event, and CHOP is low at the rising edge of every even count. The hold
(count 256) and the top-plate release (count 480), 112 chop periods apart,
therefore see the same chop state. In PD, CHOP is held low.

Each op-amp keeps its two-stage Miller topology. An input chopper of four
low-Vt switches ahead of the pair exchanges the pair's gates between the two
inputs. An output chopper of four transmission gates in the first stage
exchanges which pair drain is the PMOS mirror's diode and which drives the
second stage, so the offsets of the pair and of the mirror are both modulated
and are demodulated at the first-stage output. The output chopper uses
transmission gates because the mirror node moves from about 0.77 V at ss_cold
to 1.46 V at ff_hot. Every chopper switch is sized by its on-resistance at
ss_cold.

Each probe half-period is 8 clocks and holds exactly 4 clocks of each chop
state, so the linear part of an op-amp offset adds nothing to the mean of
either half, whichever diode conducts. What is left at the summing output is a
square wave at 800 kHz, which the RC² attenuates to about 8·10⁻⁴ at the
sampling instants, equal at 256 and 480.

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
VCM for 0.4 V at vcv, and its output nodes stay at least 0.15 V inside the
rails at ss_cold. The summing stage takes VIN with a weight of 1.5 and the
half-wave output with a weight of 6, so the detector's gain G is 1.5. The
half-wave stage's GBW is at least 20 MHz.

The detector is measured on one instance at vcv amplitudes of 0.1, 0.15, 0.3
and 0.4 V. Its offset at VDET is the intercept of the 0.1 V and 0.4 V levels,
with targets of σ ≤ 0.5 mV over 30 fixed seeds and ±0.3 mV systematic at every
corner. Because the crossing terms depend on amplitude, the bench also prints
the detector's own code error 1024·V1/Vt at the amplitude pairs of the three
test points (0.1/0.4, 0.15/0.3 and 0.3/0.4 V).

If the chopped op-amp's residual input-referred offset exceeds 0.03 mV at a
corner, the detector moves to the per-frame auto-zero of ORODIC architecture,
section 4, which stores the second stage's share too and is reviewed again
before its circuit.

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

5.5 Counts added to the frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the events that the offset schemes add to the
frame.

====== ==================================================================
Count  Event
====== ==================================================================
all    CHOP toggles on the falling CLK edge and is low at the rising edge
       of every even count
256    TRK opens the buffer's unity-gain switch, the bottom plate of C_H
       moves from VDET to VREF about 1 ns later
259    Comparator offset storage on (both stages)
463    Stage 1 of the comparator released
464    Stage 2 of the comparator released
507    Track on again: unity-gain switch closed, bottom plate back on VDET
====== ==================================================================

5.6 Offset budget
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
(schematic, except cv, which is extracted), and its supply current.

=========== ================================================================= ========
Block       Figures at tt                                                      Current
=========== ================================================================= ========
bias        2.02 uA per output, 1.53 uA at ss_cold, start-up 8.6 us            11.9 uA
cv          GBW 9.64 MHz, phase margin 66.3 deg, Rf 3.3 MOhm, Cf 10 pF         32.5 uA
detector    chopped, offset at VDET -0.08 mV, sigma 0.418 mV, ripple 0.97 %    20.1 uA
refhold     flip-around hold, offset sigma 0.0044 mV, pedestal at most 0.041   12.2 uA
sar_dac     1024 units of 7.84 fF, each its own instance, replica top plate    0
comparator  two stages with offset storage, gain 93 to 110, sigma 0.088 mV     6.2 uA
=========== ================================================================= ========

The block currents include the current that each draws from the bias, and the
bias figure includes its outputs. The offsets' sigmas come from 30 fixed
mismatch seeds.

7 Waveforms
-----------

The figure shows the first conversion after PD release at tt, x = +0.5, from
the chain bench (schematic) of the sign-off run. It is made by
``doc/plots/make_plots.py`` from that run's raw file
(``build/signoff/orodic/spec/chain/tt_x_0.5/chain.raw``), with the optional
``plot`` packages of the project installed.

.. image:: plots/chain_frame.png

8 Open items
------------

The detector's systematic offset is open. It reads +0.445 mV at ss_cold and,
at the crossings of the ranges, +2.84 mV at ff, 1.62 V and 85 C, +0.94 mV at
ss with passives low and -0.40 mV at ff with passives high (doc/crossings.md,
schematic). Its half-wave loop has 35.5 degrees of phase margin at ss with
passives low. The chopped residue also exceeds the 0.03 mV of section 5.1, so
the detector is to move to per-frame auto-zero, which needs its own review
first. The model, the logic bench and reset test, the controller's flow and
two of the planted faults are not built yet. Everything open stands in
``signoff/pending`` with its reason.
