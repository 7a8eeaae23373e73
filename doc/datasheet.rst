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
repeat every 320 us.

4 Characteristics
-----------------

The following table gives the transfer error, the code less 1024·C1/(C1+C2)
with C1 = 3 pF/(1+x) and C2 = 3 pF/(1-x), for the first code after power-down
release.

========= =========== =========== ===========
Corner    x = -0.5    x = 0       x = +0.5
========= =========== =========== ===========
tt        0 LSB       -1 LSB      -1 LSB
ss_cold   -1 LSB      -2 LSB      -3 LSB
ff_hot    0 LSB       +2 LSB      +4 LSB
========= =========== =========== ===========

Released at 8.8 us instead of 9 us, early in the permitted clock period, the
macro gives the same code at tt, x = +0.5 (``chain_early``, -1 LSB).

The following table gives the other rows of the specification.

==================================== ========== ============ ===========
Row                                  Limit      Figure       Where
==================================== ========== ============ ===========
Wake-up to the first code in limit   500 us     317.3 us     every corner
Active supply current, VDDA and VDDD 120 uA     68.7 uA      tt
Power-down current, VDDA and VCM     100 nA     70.3 nA      ff_hot
C/V loop phase margin                55 deg     61.0 deg     ff_hot
C/V op-amp gain-bandwidth            9 MHz      10.7 MHz     tt
Rectifier loop phase margins         45 deg     57.0 deg     ff_hot
Reference buffer phase margin        55 deg     62.7 deg     ff_hot
Bias start-up                        20 us      10.8 us      ss_cold
Mismatch sigma at x = +0.5 (stretch) 2 LSB      134 LSB      tt
==================================== ========== ============ ===========

The mismatch figure is unmet by far. The block bench ``detector`` with four
mismatch samples at tt gives an offset at VDET from -158 to +31 mV, because
the pre-bias of the rectifier's MOS diodes depends on the matching of the
diodes and the bias stack. The detector must be reworked before the mismatch
row can be approached.

5 Blocks
--------

The following table gives each block's main figures at tt from its own bench,
and its supply current.

=========== ================================================================ ========
Block       Figures at tt                                                     Current
=========== ================================================================ ========
bias        2.02 uA per output, 1.53 uA at ss_cold, start-up 8.6 us           11.9 uA
cv          GBW 10.7 MHz, DC gain 72 dB, Rf 3.3 MOhm, Cf 10 pF, s_tot 121 Ohm 32.5 uA
detector    offset at VDET -0.04 mV, half-wave GBW 21.9 MHz, ripple 0.89 %   14.7 uA
refhold     buffer offset -0.011 mV, pedestal 0.006 mV, settling 0.011 mV     12.3 uA
sar_dac     1024 units of 7.84 fF, replica top plate, half-unit rounding      0
comparator  preamplifier and StrongARM, 0.1 LSB decided in 0.6 ns              2 uA
=========== ================================================================ ========

The block currents include the current that each draws from the bias, and the
bias figure includes its outputs. At
ss_cold the C/V op-amp's DC gain is 69 dB, against the 70 dB of the block
table in ORODIC architecture, section 4.

6 Waveforms
-----------

The figure shows the first conversion after PD release at tt, x = +0.5, from
the chain bench (schematic) of the sign-off run. It is made by
``doc/plots/make_plots.py`` from that run's raw file
(``build/signoff/orodic/spec/chain/tt_x_0.5/chain.raw``), with the optional
``plot`` packages of the project installed.

.. image:: plots/chain_frame.png

7 Open items
------------

The model, the logic bench and reset test, the controller's flow, the C/V
layout, three of the four planted faults and the runs at the crossings of the
ranges are not built yet. They stand in ``signoff/pending`` with their
reasons.
