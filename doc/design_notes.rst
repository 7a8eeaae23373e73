.. ==============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ==============================================================================

ORODIC design notes
===================

Each note below is a failure met while the first cut was designed, with its
cause and its fix. The figures are from the schematic, in the bench and corner
that each note names.

1 Bias
------

1.1 Start-up held in a false state at ss_cold
    The first bias settled at 49 nA per output in ``bias_start`` at ss_cold,
    yet ``start_us`` passed, because it is measured against the run's own final
    value. The start-up's kill device was a standard-Vt NMOS whose gate, the
    core's ``nb``, sits at 0.54 V in that state, below its threshold at
    -40 C, so the strong injector stayed on and held ``pb`` and ``nb``
    together. The kill device is now low-Vt and the injector is weak
    (w = 0.42, l = 4), and the rows ``bias_current_low`` and
    ``bias_current_high`` hold the output current itself. The fault
    ``bias_kill_standard_vt`` plants the old device again.

1.2 Two block benches read the stuck bias
    The C/V and detector benches first ran at ss_cold with the stuck bias
    (1.5 uA into the C/V, 0.4 uA into the detector) and read their ss_cold
    figures from it. They were run again after the fix.

2 C/V converter
---------------

2.1 DC gain of 50 dB in the first sizing
    The 100 kOhm detector input limits the second stage to about gm2 times
    100 kOhm, and a low-Vt output PMOS had a high gds. Long-L input pair and
    mirror, a standard-Vt output PMOS (gds 0.55 uS against 3.7 uS) and L = 8
    current mirrors brought it to 72 dB at tt.

2.2 Mirror in triode at ff_hot
    With a low-Vt output device its VSG fell to 0.34 V, below what the
    first-stage mirror needs. The standard-Vt output device with a
    weak-inversion mirror fixed it.

2.3 DC gain of 67 dB at ss_cold
    The first-stage output sits near 0.47 V, which left the input pair 0.14 V
    of VDS. A smaller, longer pair gives 0.21 V and 69 dB. The 70 dB of the
    block table in ORODIC architecture, section 4, is not reached at ss_cold.

2.4 Phase margin of 55 degrees at tt after the output device grew
    Its gate capacitance loads the first-stage output. A smaller output device
    and a 33 kOhm nulling resistor, which puts the zero below the crossover,
    give 65 degrees.

2.5 A loop-gain cross-check read the local Miller loop
    Cc and Rz were on the load side of the break in a Tian cross-check. They
    belong on the op-amp side.

2.6 C1-phase runs of cv_loop silently did not run
    ``v(vdda)`` was not saved, so the ``alter`` of the switch levels failed
    and both phases showed the total phase. The node is saved now.

2.7 DC step of -83 mV on Cf at the PARK release (ss_cold)
    While PARK holds after PD falls, the op-amp's sink pulls VCV against the
    park switch, and the voltage across it is left on Cf. A park switch three
    times larger leaves about -48 mV, which decays with RfCf.

2.8 s_tot bootstrap dropped
    A bootstrapped NMOS leaves its boosted gate floating, with no valid DC
    operating point, so the AC loop bench could not include its on-resistance.
    Low-Vt CMOS of 20/0.15 and 24/0.35 gives at most 0.91 kOhm at ss_cold over
    0.85 to 0.95 V, inside the 1 kOhm of ORODIC architecture, section 4.

2.9 Gain-bandwidth lost in the extraction
    The extracted op-amp gives 9.64 MHz at tt against 10.7 MHz on the
    schematic (``cv_loop``). About half is the tail: drawn as three 4 um
    fingers like the bias diode it carries 6.0 uA, while the schematic's
    single w = 12 device falls in another model bin and carried 6.4 uA. The
    rest is wiring, most of it Magic counting met4 over each MIM's bottom
    plate as 4 % of extra capacitance. The row's margin at tt is now 7 %.

3 Detector
----------

3.1 Subcircuit parameters lost in benches
    A ``.param`` inside a subcircuit of a listed cell's file broke the deck
    that signoff assembles ("formal params" mismatch). Cells now use literal
    sizes.

3.2 Clamp diode connected backwards
    Its drain and source were swapped in the first netlist.

3.3 Soft crossover
    With the output stack at 1/20 of the diodes, both diodes carried about
    200 nA at the crossover, so the half-wave output sat 48 mV off and the
    offset at VDET read 234 mV. One PMOS diode with a poly resistor in the
    stack and the clamp's bulk on VDDA fixed it.

3.4 Summing-stage offset of 0.84 mV
    The PMOS stage device drawn with nf = 4 missed the mirror's gate voltage
    by 42 mV. Separate unit instances and a sink width of 3.8 bring it under
    0.05 mV at tt.

3.5 Filter capacitor a decade small
    Sized 3.2 pF instead of 32 pF, it gave 3.6 % ripple.

3.6 Half-wave phase margin of 21 degrees
    The 10 kOhm nulling resistor was too small. About 50 kOhm gives 61 degrees.

3.7 Offset at the corners
    The diodes' pre-bias comes from a PMOS diode and a poly resistor, which
    follow neither the NMOS diode's threshold nor temperature. The offset at
    VDET is -0.04 mV at tt but -1.07 mV at ss_cold and +2.51 mV at ff_hot
    (``detector`` bench), against 0.3 mV. It stays open.

3.8 Chopped half-wave stage oscillated with a 40 um2 pair
    The input pair sized to the offset budget loaded the first stage and the
    chopped half-wave loop oscillated. The mirror is l = 1.5, m6 sits at the
    same length and density, and the nulling resistor is 95 kOhm: 51.6 to
    52.6 degrees at the three corners in ``detector_loop``.

3.9 Diode pre-bias current of 0.5 to 0.8 uA
    A stack of devices equal to the diodes pre-biased both at 0.5 to 0.8 uA,
    all of which ran through R2. The stack now has each body on its own
    source, so that the diodes sit one body effect above it: about 3 nA at
    tt.

3.10 Clamp length
    The clamp's threshold sets how far the half-wave output must slew at a
    crossover; the clamp is l = 0.5 for its low threshold.

3.11 Lead capacitor from P to NH
    Each fF from the output to NH adds to the crossover loss, so the lead is
    kept at 3 x 3 um, which still lifts the clamp loop's margin by about 13
    degrees.

3.12 Chopper spikes rectified
    The input chopper's charge injection into NH is rectified by the diodes
    and reads as offset. The chopper switches are small: w = 1 in the
    half-wave stage and w = 0.42 in the summing stage.

3.13 RC on the VCM inputs
    An RC filter on the op-amps' VCM inputs, tried against the chopper
    spikes, did not help and was removed.

3.14 Two output devices in the half-wave stage
    Doubling m6 put the output device off the mirror's current density and
    gave a systematic offset; m6 is one mirror device.

3.15 Summing op-amp headroom
    The summing stage's mirror left its pair too little drain voltage at
    ss_cold. The mirror is 16/6.25 and A1 is at least 156 at every corner.

3.16 Residual offset at the corners and the crossings (attempt 1)
    The chopped detector reads -0.08 mV at tt, +0.45 mV at ss_cold and
    +0.26 mV at ff_hot, and +2.84 mV at ff, 1.62 V and 85 C (``detector``
    bench, schematic), against +-0.3 mV. The op-amps' offsets are chopped out
    (sigma 0.42 mV over 30 seeds), but the pre-bias stack relies on body
    effect: its crossover current, 3.6 to 17 nA, does not follow supply and
    temperature, and it flows through R2. It stays open as the row
    detector_offset.

3.17 Stack n-well on a resistor-biased node (attempt 2, not adopted)
    With the stack's n-well on P and the clamp's on VDDA, the body-effect gap
    between them grows with supply, so every 1.62 V corner ran a high
    crossover current (17 nA against a null near 9 nA at ff, 1.62 V and
    85 C). The stack's PMOS were moved into an n-well held a fixed drop below
    VDDA (1 uA through 500 kOhm), with seven NMOS units. The offset then read
    -0.10, -0.12 and +0.27 mV at tt, ss_cold and ff_hot and +0.28, +0.28 and
    -0.25 mV at the three crossings, but the larger wells on the output cut
    the half-wave loop's phase margin to 42.3 degrees at ff_hot, 40.9 at ff,
    1.62 V and 85 C and 31.2 at ss with passives low, and the detector drew
    27.6 uA at ff_hot (``detector`` and ``detector_loop``, schematic). A
    larger lead capacitor restored 49.5 degrees everywhere but moved the
    offset to -0.60 mV at tt and -1.25 mV at ss_cold. The offset window is
    narrow: above the null the off diode's leak through R2 raises the offset
    by about 4.5 mV per e-fold of crossover current, so the pre-bias must
    track to a few percent at the hot corners. The crossover also follows
    the bias current across the resistor corners while the null barely
    does. A locked phase-margin row at ff_hot outweighed the offset row, so
    the body-effect stack of 3.16 is kept; with three corners and two
    mismatch sets of the chain verified on it, detector_offset stays open.

3.18 Curvature at ff, 1.62 V and 85 C
    The detector's levels at eight amplitudes from 0 to 0.45 V (the
    ``detector`` bench's reading at the last two probe peaks, in an
    exploration deck that is not kept, schematic) show two mechanisms. The
    stack fixes the product of the two diodes' currents, so the off diode
    carries about I_x^2/I_on while the other conducts, and that leak flows
    through R2. It falls as the amplitude grows and raises the small levels
    most: the level at zero input is 5.6 mV at tt and 21 mV there, where the
    crossover current I_x is 9.0 nA against 2.4 nA at tt and 4.7 nA at ff,
    1.98 V and 85 C. I_x follows the supply through the clamp's body, which
    sits on VDDA while the stack has none. The top levels were also
    compressed at every 1.62 V corner: the 0.45 V level lay 0.75 to 1.6 mV
    below the line through the 0.1 V and 0.4 V levels, and not at 1.98 V,
    because the summing stage's output had to reach 1.5 V at the full-wave
    peaks. The second mechanism bent the line that the offset is read from,
    and the first moved the whole transfer.

3.19 Summing stage as a lossy integrator (attempt 3)
    A capacitor of 2.5 pF through 400 kOhm across Rf places a pole at 4 us
    ahead of the ladder. SUM carries the mean and a third of the ripple, so
    its peak falls from 0.6 V to about 0.47 V above VCM, and the ladder
    behind it is 120 kOhm and 32 pF, then 600 kOhm into the 8 pF load, with
    the ripple unchanged (0.96 % at tt) and the slowest pole at 7.2 us at
    tt instead of 13.3 us. The review of this change (design review,
    section 10) showed that the capacitor alone took the summing loop's
    margin to 13.9 degrees at ss, 1.62 V, -40 C with passives low, because
    its feedback factor rose towards 1 at high frequency. The 400 kOhm in
    series holds that factor near 0.35, and the summing op-amp's Miller
    capacitor grew from 0.39 to 0.8 pF: 49.9 degrees there. The half-wave
    op-amp's Miller capacitor grew from 0.31 to 0.51 pF, which lifted the
    half-wave loop from 35.5 to 50.7 degrees at that crossing. The offset
    then reads -0.22, +0.18 and +0.29 mV at tt, ss_cold and ff_hot, but
    +2.56 mV at ff, 1.62 V and 85 C, +0.82 mV at ss, 1.62 V, -40 C with
    passives low and -0.49 mV at ff, 1.98 V, 85 C with passives high
    (``detector``, schematic). The compression is gone (the code error at
    x = -0.5 fell from 2.11 to 0.53 LSB at ff, 1.62 V and 85 C), but the
    leak of note 3.18 is not. The review also showed that moving the clamp's
    n-well to its own source, proposed with this change, would make the
    crossover current follow the bias current across the resistor corners
    rather than the offset's null, so it was not built; the pre-bias stays
    that of note 3.16, and detector_offset stays open at the crossings. With
    the capacitors as built, ``make crossings`` on 3862101 reads +2.57, +0.83
    and -0.42 mV at those three crossings and at least 49.9 degrees in both
    loops at every crossing (doc/crossings.md, schematic).

3.20 CHOP at CLK/4 behind the new pole
    With the summing stage's pole the 400 kHz chop residue passes about a
    third as much as in the trial of note 10.5. At CLK/4 the offsets read
    -0.06, +0.35 and +0.33 mV at tt, ss_cold and ff_hot against -0.10,
    +0.41 and +0.23 mV at CLK/2 with the same filter and the earlier Miller
    capacitors (``detector``, schematic), so CHOP runs at CLK/4. It halves
    the chopper events of every chain run.

3.21 Clamp loop unstable at its peak current
    The ``detector_loop`` bench held the half-wave stage's input 0.1 V from
    VCM, where the clamp carries a quarter of its peak current. With the input
    0.4 V below VCM the clamp loop read 1.5, 3.6 and 2.7 degrees at tt,
    ss_cold and ff_hot and -1.4 degrees at ff, 1.62 V, -40 C, and -3.3, -0.8
    and -1.9 degrees at 0.45 V (schematic). A 20 nA step into NH with the
    input 0.4 V below VCM still rang 1 us later at tt, and grew at ff, 1.62 V,
    -40 C (an exploration deck that is not kept). The clamp works in weak
    inversion, so its transconductance follows its current: at 0.5 uA it
    raised the loop's feedback factor towards one, and the crossover moved
    from 10 MHz at 0.1 V to 21 to 26 MHz, where the op-amp's output pole
    leaves no phase. The bench now reads all three loops from 0.1 to 0.45 V
    off VCM, and the row detector_half_wave_phase_margin holds the worst
    level.

    A nulling resistor of 50 or 30 kOhm in place of 95 kOhm flattened the
    margin over the levels but lowered it everywhere, to 43.1 and 30.9 degrees
    at tt. A resistor in series with the clamp bounds the feedback factor as
    R2 bounds the rectifier's loop: 100 kOhm left 32.3 degrees at tt at 0.45
    V, and 200 kOhm, with 5 fF of wire load on its node to the clamp, gives at
    least 54.0, 63.0 and 49.2 degrees at tt, ss_cold and ff_hot over every
    level and 48.2 degrees at the crossings, and the step then settles within
    1 us at tt, ss_cold, ff_hot and ff, 1.62 V, -40 C. It lifts PH by up to
    0.1 V at the clamp's peak, to 0.09 V from VDDA at ss_cold, and the output
    device nears triode there: the half-wave op-amp's gain at 1 MHz with the
    input 0.4 V below VCM falls from 13.3 to 8.9 at ss_cold, and from 20.3 to
    7.2 at 0.45 V at ss, 1.62 V, -40 C with passives low, where PH comes
    within 0.05 V of VDDA. With the resistor alone the detector's offset there
    fell, from +0.18 to +0.13 mV at ss_cold and from +0.83 to +0.74 mV at the
    crossing. It also lifts Q with PH, so the off rectifier leaks less while
    the clamp conducts: the offset moved from -0.22 to -0.27 mV at tt and the
    code error at x = 0 to -0.68 LSB, past 0.6. A C3 of 2 um in place of 3 um
    brought tt back but cost 8 degrees at ff_hot and took the code error at
    ss_cold to +0.61 LSB. The stack has eleven PMOS units in place of twelve,
    which raises the crossover current by about 5 %: the offset reads -0.19,
    +0.20 and +0.19 mV at tt, ss_cold and ff_hot, the code error at most 0.56
    LSB, and the sigma over 30 seeds at tt 0.431 mV (``detector``,
    ``detector_spread``, schematic). At the crossings the offset reads +2.24
    mV at ff, 1.62 V, 85 C and +0.81 mV at ss, 1.62 V, -40 C with passives
    low, and -0.51 mV against -0.42 mV at ff, 1.98 V, 85 C with passives high,
    where the lost leak moved it the other way. The chain at ss, 1.62 V, 85 C
    with passives high, x = +0.5, where the detector's crossover is largest,
    reads code 263, +7 LSB (ratio 263.44), against +8 LSB before (``signoff
    sim`` of the chain with that corner defined as in
    crossings/crossings.toml, extracted C/V), and the detector bench reads
    +2.64 mV there against +2.70 mV before.

4 Reference hold
----------------

4.1 Buffer offset of -0.4 to -0.75 mV
    The 10 uA sink ran at 11.9 uA, the output PMOS was in moderate inversion
    and the first stage gave a gain of only 76. Exact unit-finger ratios, a
    16/4 low-Vt pair and l = 2 low-Vt mirror and output devices bring it
    within 0.08 mV over 0.9 to 1.35 V.

4.2 Phase margin of 45 degrees at ff_hot
    The wider output device loads the first stage. Cc of 3 pF and a 15 kOhm
    nulling resistor give at least 62.7 degrees at every corner.

4.3 Droop from gmin
    ngspice's default gmin of 1 pS across every junction gave about 3.5 pA on
    the hold node, even at -40 C. The ``refhold`` bench sets gmin to 1e-15 so
    that the droop shows junction leakage.

4.4 Droop through the unity-gain switch
    A single low-Vt pair from VREF to the top plate leaked through its PMOS
    at 1.62 V and 85 C, because VREF is up to 0.45 V above the plate in hold.
    The switch is a T now, whose middle node is clamped to VCM in hold.

4.5 Pedestal that followed the signal
    With the inner pair opening while its ends were apart, its charge
    depended on VDET. The inner pair now opens on TRK with both ends at VCM,
    half-size dummies take most of its charge back, and the outer pair
    changes on FLIP, a gate delay later: 0.041 mV at most.

4.6 Loop gain of 48 dB at ss_cold
    The standard-Vt mirror at l = 2 left the pair 0.07 V of drain voltage at
    ss_cold. At l = 1 in weak inversion it leaves 0.15 V, and the loop gain
    is 78 dB.

4.7 VDET sag through low-Vt PMOS
    The bottom-plate switches' off low-Vt PMOS, with the gate only 0.3 V
    above the plate at 1.62 V, leaked 0.1 nA at 85 C into the detector's
    1 MOhm. They are standard-Vt now.

5 SAR array and comparator
--------------------------

5.1 Comparator decided at random at 2 mV
    With ngspice's default reltol of 1e-3 a node converges only to about
    1 mV, and the StrongARM followed the numerical error. Every bench now runs
    at reltol = 1e-5.

5.2 Hysteresis toward the last decision
    The NAND output latch loaded OUTA and OUTB with gates whose capacitance
    depends on the latch's state. Inverters now sit between the StrongARM and
    a NOR latch.

5.3 Kickback offset of several mV in the SAR loop
    A replica top plate was added so that the comparator's inputs see the
    same capacitance. In the SAR loop the latch's kickback still moved TOP by
    4.4 mV and the replica by 1.5 mV, because the array reaches VCM and VREF
    only through its bottom-plate switches, which at the nanosecond scale
    leave about 1.5 pF of TOP's 8 pF. A bit decided with 8 mV of margin came
    out wrong. A preamplifier of 1 uA with 300 kOhm loads (gain about 4) now
    isolates both inputs, and ``comparator`` holds ten decisions each way at
    28 uV with TOP's impedance on one input and the replica's on the other.

5.4 No model for short low-Vt PMOS
    pfet_01v8_lvt has no model below l = 0.35 um, so every low-Vt PMOS
    switch uses l = 0.35.

5.5 Comparator leakage of 110 nA in power-down at ff_hot
    ``powerdown`` read 147 nA from VDDA against the 100 nA limit. Splitting
    the supply per block put 110 nA in the comparator. The output inverters
    and the NOR latch hold their state through power-down, and their
    standard-Vt PMOS leak at 85 C. They are high-Vt now, and the StrongARM's
    tail is 4/0.5 instead of 2/0.15. The macro then draws 37 nA from VDDA and
    returns 33 nA into VCM, and the row reads 70 nA.

5.6 Stored offset moved by CMOS storage switches
    The output-offset storage first used transmission gates. The far plates
    swing 0.55 V either way of VCM while a stage is overdriven, and the
    low-Vt PMOS, its gate 0.15 V above the plate at 1.62 V, leaked enough at
    85 C to move the stored offset by tens of mV. The switches are NMOS only,
    with dummies on AZ1B.

5.7 Buffer loop bench without an operating point
    At ss with low passives the four copies of the buffer loop in
    ``buffer_loop`` together reached no operating point, although each alone
    did. The bench sets starting guesses on the top plates and outputs.

5.8 Comparator offset bench run time
    With the detector's 1 MOhm the array needs about 100 us to settle from
    VCM, and a search of the whole frame per step was too slow for 30 seeds.
    ``comparator_offset`` drives VDET through 10 kOhm and cuts the storage
    from 204 to 8 clocks, after checking on one run that the whole 204 clocks
    give the same threshold; everything from the release on keeps the frame's
    counts.

5.9 Array switches leak into VDET at ff, 1.62 V and 85 C
    The array's low-Vt PMOS sample switches drew 0.48 nA from VDET at 1.28 V
    there (``array_leak``, schematic), a sag of 0.48 mV through the
    detector's 1 MOhm in the total phase, which the hold keeps and the C1
    phase does not see. Their gates sit only 0.34 V above VDET at 1.62 V.
    At l = 0.5 instead of 0.35 they draw 0.033 nA there and at most
    0.011 nA at the sign-off corners. The sampling path's time constant
    stays far below the ripple's period, because VDET is sampled through
    the ladder's 600 kOhm. The row array_leak holds the current to 0.1 nA.

6 Mismatch
----------

6.1 Transfer error sigma of 134 LSB at x = +0.5
    The ten mismatch samples of the chain gave codes from 0 to 447 against
    256. The ``detector`` bench with four samples at tt gives an offset at
    VDET from -158 to +31 mV: the pre-bias of the rectifier's MOS diodes rests
    on the matching of the diodes with the bias stack, and a few mV of
    threshold mismatch either opens a dead zone or lets both diodes conduct.
    The reference buffer's offset spreads with a sigma of 2.6 mV in the
    ``refhold`` bench. The stretch row stays unmet, and the detector's
    crossover must be redesigned for matching before the corners and mismatch
    work.

7 Controller
------------

7.1 Two asynchronous loads on the PD synchroniser
    The synchroniser was set by PD and by RST_N as two asynchronous events of
    one flop. Icarus ran it, but Yosys refused it ("multiple asynchronous
    loads unsupported"). One sleep request, the OR of PD and not RST_N, now
    sets it, and Yosys maps the controller to 254 generic cells.

7.2 Operating point solved with the blocks awake
    At ss_cold the chain's operating point converged only by ngspice's
    transient fallback. d_cosim holds every output at zero until its first
    event, so the operating point was solved with the bias on, the park
    released and E2, the array's bottom plates and TOP floating on off
    switches, a state that the controller never has. Every controller output
    is now low in power-down (pda_n, park_n, c1_n, top_n and cm_n are active
    low), and the operating point converges directly in the parked state.

7.3 RST_N missed while PD was already high
    In a testbench whose PD is a variable high from its declaration
    (``logic pd = 1;``), with CLK stopped, the fall of RST_N left every
    output but CODE unknown on the RTL until the first rising CLK edge after
    RST_N's release. The sleep request of note 7.1, pd | !rst_n, was already
    high, so RST_N made no edge on the synchroniser's set. A netlist sets on
    the level and was not affected, and the reset test tied PD to a
    constant, whose change at time 0 Icarus delivers, so it passed. PD and
    RST_N now have a two-flop synchroniser each, each with one asynchronous
    set of its own as Yosys requires, and the controller sleeps while either
    output is high, so the release still comes at the second rising edge
    after the later of the two. The reset test has a third controller whose
    PD is high from its declaration: 64 unknown output bits on the RTL
    before the change and 0 after, and 0 on the netlist both times
    (``logic`` bench).

7.4 PD release rule one clock off
    The pin rule asked PD to fall in the clock period that ends two rising
    edges before an edge carrying the probe's positive peak, while the
    controller takes count 0 at the second rising edge after PD falls, so a
    PD released as worded put every event of the frame one clock, 22.5
    degrees of the probe, early. The chain bench released PD one period later
    than the rule's words, at 9 us, so every row read the intended frame. The
    rule now names the period that ends one rising edge before the peak's
    edge. With PD at 8.4 us instead, in the period that the old words gave,
    the chain reads code 265, +9 LSB, at ss, 1.62 V, 85 C with passives high,
    x = +0.5, against +7 LSB with PD at 9 us (``signoff sim`` of a copy of the
    chain bench, corner defined as in crossings/crossings.toml, extracted
    C/V, with the clamp's series resistor of note 3.21). The model's
    16-period record reads +0 LSB for PD in every period, so it holds for the
    model only.

8 Benches
---------

8.1 Controller not loaded in the chain
    The first chain run named the controller's compiled file by a path
    relative to the project, but each run works in its own folder, so
    d_cosim found no file and the controller's outputs stayed at their
    initial levels. The model line now names ``$ROOT/build/rtl/orodic_ctrl.vvp``.

8.2 Comparator offset scan with a shared input network
    A scratch scan of eight comparators shared one VCM source network on
    their INP inputs, so INP took eight kicks against one on INN and every
    decision read INN higher. Each instance now has its own network.

8.3 Kit inverter missing from the comparator benches
    The comparator benches load Q with a kit inverter but never included the
    standard-cell library, and ran only because the sign-off tool supplies
    the kit's cells by itself. The model's bench, which runs the same decks
    with the run's own header, stopped on an unknown subcircuit. Both decks
    now include the library, as the other decks that use kit cells do.

8.4 Figure names read as simulator errors
    The model's bench first treated every log line that began with "error" as
    an ngspice error, so the detector bench's ``error_p05_lsb`` stopped it. It
    now looks for ngspice's own forms (``Error:`` and an aborted simulation).

8.5 Front-end rules left out of the flow's DRC
    The stock KLayout deck of the flow checks back-end layers only, so the
    padding that keeps conb_1 clear of npc.2 went unchecked. The flow script
    turns the deck's front-end switch on in its run-time copy, and fails when
    that switch is not found. The check then takes about 4.5 min on the
    controller and finds nothing.

8.6 Sign-off over its CI time
    The sign-off took more than the 120 min that CI allows, and was stopped
    before its verdict. Its 33 chain runs each took 15 to 30 min of one thread
    on a loaded machine: with the controller in XSPICE, ngspice lowers the
    time-step tolerance trtol from 7 to 1, and with reltol at 1e-5 the chain
    took 102,000 time points, 2 to 3 ns apart between clock edges. The chain
    decks now set reltol 1e-4 and put trtol back to 7 (set xtrtol). At tt,
    x = +0.5 (benches/chain.sp, extracted C/V, 2026-12-23) that took 53,000
    points and 165,000 Newton iterations against 102,000 and 365,000, and
    331 s against 992 s of analysis on a shared machine. It gave the same code
    (256) and valid time, and held VDET within 7 uV and VREF within 8 uV of
    the tight run; at ss_cold, x = -0.5 it gave the same code (769) and valid
    time, VDET within 8.3 uV and VREF within 1.1 uV. The LSB is
    (VREF - VCM)/1024, 0.373 mV at x = +0.5 and -0.5, so 8 uV is 0.021 LSB.
    An earlier version of this note and of the chain deck took the LSB from
    ground, VREF/1024, and gave 0.007 LSB.
    The block benches keep reltol 1e-5. The stretch row mismatch_spread_low,
    which gates nothing, moved with its ten chain runs to make records.

8.7 Hold bench without an operating point at ss_cold
    With the array's PMOS sample switches at l = 0.5 (note 5.9) the refhold
    bench's operating point failed at ss_cold through gmin and source
    stepping, and its transient start left VDET 13 mV short of its level
    at the hold, so the pedestal read 3.01 mV (``refhold``, schematic, and
    the crossings run). A nodeset of VDET at its level gives the operating
    point at once and the pedestal reads 0.033 mV there, as before the
    change.

9 Layout
--------

9.1 Met3 notch between via2 pads
    The 0.5 um via2 pads on a 0.4 um met3 riser left a 0.2 um notch between
    two vias 0.7 um apart, which both DRC decks flagged as m3.2. The risers
    are now 0.5 um wide, the same as the pads.

10 Run time
-----------

10.1 Profile of a chain run
    One chain run at tt, x = +0.5, with the deck of note 8.6 (reltol 1e-4,
    trtol 7, 10 ns maximum step, trapezoidal integration) took 314 s of CPU
    on one thread of an otherwise idle machine (ngspice's ``rusage all``,
    2026-12-24). It took 53,127 accepted and 3,743 rejected time points and
    164,664 Newton iterations, 3.1 a point. Matrix load took 228 s (72 %),
    factorisation 26 s (8 %), the truncation-error check 22 s (7 %), the
    solves 8 s (3 %) and the rest 33 s (XSPICE events, d_cosim and output).
    Parsing took under 2 s.

    The points cluster as follows. 58 % of them lie at the 10 ns maximum
    step. A clock period holds about 100 points: 62 at the maximum step, 12
    after the rising CLK edge and 32 after the falling one. Each corner of
    the 2 ns CLK ramp is a breakpoint that cuts the step to 0.2 or 0.16 ns,
    after which it can only double per point. On the falling edge the
    controller also toggles CHOP, whose bridge edge cuts the step to 6 ps,
    and the chopper switches hold it near 30 to 60 ps for half a nanosecond.
    The search takes 138 points a clock and the hold 129.

    MOSFET evaluation takes the load time. Two separate decks on a loaded
    machine took 1.9 us per kit MOSFET and iteration (200 devices) and
    0.02 us per MIM capacitor (2,000 devices), so the chain's 714 MOSFETs take
    about 96 % of its load. Shared out by MOSFET count, the detector's 314
    take 44 %, the switch drivers' 146 (kit cells) 20 %, the hold's 68 10 %,
    the extracted C/V's 64 9 %, the array's 61 9 %, the comparator's 47 7 %
    and the bias's 14 2 %. The CHOP toggles are the dearest events: with CHOP
    at CLK/4 the same deck needed 75 % of the iterations (note 10.5), so each
    toggle costs about 110 iterations and the toggles take half of them.

10.2 Reference of the chain deck and the ratio read at the release
    The chain deck is judged against benches/chain_tight.sp (reltol 1e-5,
    ngspice's own trtol of 1 with XSPICE devices, 10 ns maximum step) by the
    code-equivalent ratio 1024·(VDET - VCM)/(VREF - VCM). A reference run
    with a 5 ns step read 769.181 against its 769.182 at ss_cold, x = -0.5,
    so the reference is converged far below the 0.05 LSB of the comparison.
    The first version of the ratio read VDET where the top-plate drive
    crosses half its swing, and caught the release's own kick of about 1 mV
    (253.16 against a code of 256 at ff_hot). VDET and VREF are now read
    1 ns before their edges.

10.3 Faster chain deck (three attempts at 1.5 min)
    Every candidate ran at tt, ss_cold and ff_hot at x = +0.5 and at ss_cold,
    x = -0.5, against the reference. A deck is accepted with the same code
    and VALID time and the ratio within 0.05 LSB at all four. Iterations are
    those at tt; each figure below is the worst ratio difference.

    - Attempt 1: 100 ns maximum step, abstol 1e-11, chgtol 1e-13 and device
      bypass. 87,051 iterations, -0.12 LSB at ss_cold, x = -0.5. Bypass keeps
      the hold buffer's devices on stale operating points, and VREF drifted
      by 40 to 57 uV across the hold at ss_cold.
    - Attempt 2: Gear integration, abstol 1e-10, chgtol 1e-12 and bypass.
      60,417 iterations, code 258 against 257 at ss_cold, x = +0.5, and
      -0.13 LSB at x = -0.5.
    - Attempt 3: Gear, abstol 1e-11 and chgtol 1e-13 without bypass. 80,516
      iterations and 148 s at tt alone, but +0.083 LSB at ff_hot with a
      100 ns step and -0.053 LSB at ss_cold with 50 ns.

    Loosening the charge tolerance is what costs accuracy. chgtol 1e-13 alone
    gave the same iterations and errors as with abstol 1e-11 (-0.091 LSB at
    ss_cold, x = +0.5), abstol 3e-12 alone changed nothing, and abstol 3e-12
    with chgtol 3e-14 saved 15 % of the iterations at -0.048 LSB, too close
    to the limit to keep. The floored charges are those of the rectifier's
    MOS diodes and chopper switches, which work at nA. trtol 20 gave
    -0.25 LSB at tt.

    The deck keeps the trapezoidal rule, reltol 1e-4, trtol 7 and the default
    abstol and chgtol, and raises the maximum step to 100 ns: 115,409
    iterations at tt, 0.70 of note 10.1, and at most -0.038 LSB at the four
    points (doc/accuracy.md). One run alone took 203 s of CPU at tt, 169 s at
    ss_cold and 176 s at ff_hot (``signoff sim``), and eight side by side at
    tt took 228 to 253 s each. The 1.5 min is not met; the best accepted
    figure is 3.4 min at tt.

10.4 Block benches on a longer step
    The comparator_offset bench runs 22 bisection passes of a 35 us frame at
    reltol 1e-5. With a 100 ns maximum step in place of 20 ns it found the
    same thresholds to the last bisection step at tt (seed 1), ss_cold and
    ff_hot in 22 % less time. The detector bench with a 20 ns step in place
    of 10 ns moved the offset by at most 1.1 uV and the code errors by
    0.005 LSB at the three corners, in 15 to 20 % less time. Bypass in the
    detector bench moved its offset by 4 uV and was left out.

10.5 CHOP at CLK/4 tried and not adopted
    The plan allows chopping at CLK/4, which halves the CHOP toggles. The
    chain then needed 75 % of the iterations, but the detector's offset
    moved from +0.26 to +0.40 mV at ff_hot (+0.445 to +0.456 mV at ss_cold),
    past its ±0.3 mV, because the RC² passes four times more of a 400 kHz
    chop residue than of an 800 kHz one (``detector``, schematic). CHOP stays
    at CLK/2.

10.6 CI over its CPU budget
    ``.ci/run`` on a fresh clone of a020928 took 216.9 CPU-minutes against
    150 (datasheet, section 11). The faster chain deck saved about a quarter
    of the chain's share, but the chain still takes 45 % and the 30-seed
    comparator_offset and detector benches take 38 %, and the 23 chain runs
    alone need more than 90 CPU-minutes at 3.4 to 4.4 minutes each. Eight
    chain runs side by side cost 1.19 times their time alone, so fewer
    parallel jobs would not close the gap. It stays open in signoff/pending
    as ci-time.

10.7 Folded C/V lost the pair's tail diffusion
    The first fold dropped every device whose drain, gate and source share
    one net, as LVS does. The loop's phase margin then moved by -0.48,
    -0.57 and -0.45 degrees at tt, ss_cold and ff_hot (``cv_loop``, Magic's
    netlist against the folded one), past the 0.2 degrees allowed. Magic
    gives the whole shared source diffusion of the input pair (9.4 um² and
    70 um) to an end dummy on the tail net, whose bulk is VSS, so dropping
    the dummy removed the tail's junction and gate capacitance. A fold that
    keeps every device and only merges fingers gave the unfolded margin to
    0.001 degrees. The fold now drops only dummies with all four terminals on
    one net, and folds the others like any device: 64 MOSFETs become 20, one
    more than the schematic (doc/fold.md).

10.8 signoff extract returned the folded netlist
    Once signoff/cv.toml named the folded netlist as its extraction,
    ``signoff extract`` wrote that netlist back to build/extracted, and the
    fold refused its own output (nf already set). make extract now runs
    ``signoff extract`` with the configuration's variable folded empty, which
    names no netlist of the project's, so Magic's is written.

10.9 Layout fault with no netlist to fold
    The C/V's planted fault opens Cf's top plate, which the match refuses,
    and ``signoff extract`` writes no netlist for a layout that fails the
    match. Its build through make extract therefore fails, and signoff counts
    a failed build as no catch. The fault's build now removes the folded
    netlists when make extract fails, so no row can simulate the unpatched
    layout, and the lvs check catches the fault as before.

10.10 Comparator spread bench steered by the latch
    The comparator_offset bench bisects 22 full frames a seed. Its cheap
    twin, comparator_spread, still lets the latch's decision after the last
    strobe settle every answer, on the same grid of 4 mV over 2048 cells, but
    chooses each pass from the latch input just before the strobe and from
    the time OUTA and OUTB take to part by 100 mV, which grows as the
    logarithm of the latch's overdrive. It needs 5 to 8 passes a seed (6.17
    on average over the 30 seeds at tt) and gives the same offsets to the
    last digit (doc/spreads.md). Three faults were met on the way. ngspice
    keeps a measured time to seven digits, which resolves only 10 ps near
    34 us, 7 % of the latch's 0.15 ns time constant, so the parting times
    are measured from the strobe. At ss_cold the latch regenerates with
    about 0.9 ns and the parting time saturates beyond a few tenths of a mV
    at its input, which took 12 passes, so the estimate pairs the nearest
    passes of opposite decision and falls back to a pass that did not
    saturate (8 passes). The full-scale threshold lies 16 to 23 uV above the
    zero-scale one, so that side's first pass starts 19 uV above it. These
    values only steer the search and never decide its result. The model's
    benches read the comparator's two thresholds from comparator_spread too.

10.11 Detector spread bench on two precharged levels
    The detector bench runs four amplitudes for 162 us each, while the
    offset reads only the 0.1 V and 0.4 V levels. detector_spread runs those
    two, holds the filter's two nodes at the ideal level, 3/pi of the
    amplitude, for 0.5 us after the park through bench switches that then
    open, and reads the levels at the probe peaks at 92 and 102 us. A
    settling residue in proportion to the amplitude scales the intercept
    only by that fraction, so the offset stays within 1.3 uV of the full
    bench's at the three corners and on ten seeds at tt (doc/spreads.md).
    Without the precharge, readings at 92 and 102 us left the offset
    11.3 uV low at ss_cold, because the two levels had settled by different
    fractions (0.39 % and 0.38 %). With it, readings at 82 and 92 us were
    still 2.6 uV off on one seed, because the offset itself settles through
    the 13 us pole after the precharge. A 40 ns maximum step moved the
    offset by 1.6 uV and saved no time, and looser tolerances moved it by 0.2
    to 13 uV, so the bench keeps 20 ns and the configuration's reltol. The
    0.4 V run takes 1.56 times the iterations a microsecond of the 0.1 V run,
    so the cost sits near the one-third bound: 92,608 Newton iterations
    against 273,926 for the full bench at tt (0.338), and 0.31 to 0.35 of its
    time a seed on one core (ngspice's ``rusage``, /usr/bin/time). ngspice
    has no pi in its expressions in hsa mode, so the level is written as
    0.955 times the amplitude. The model still runs the full detector bench,
    whose gain and ripple it reads.

10.12 Model bench stalled on a path with capitals
    A fresh clone in a folder whose path held capital letters failed the
    row model_agreement: each of the three model runs waited out its 30
    minutes with its chain at no CPU. The model bench inlined the
    controller's d_cosim path with the project's absolute path, ngspice
    lowered its case, Icarus found no file, and the controller's co-simulator
    never answered. The chain bench of the sign-off was not affected,
    because signoff copies the controller into the run folder under a name
    of its own. The model bench now gives the path relative to its run
    folder, and refuses a run folder whose relative path would lose its case.

10.13 Chain run time with CHOP at CLK/4
    The 3.4 minutes of note 10.3 were measured on a slower machine. On the
    machine of this run, one chain run at tt, x = +0.5, alone on an idle
    core took 103 s of CPU for commit 9dabc13 (CHOP at CLK/2) and 52 to
    72 s for the detector of note 3.19 with CHOP at CLK/4 (``signoff sim``,
    /usr/bin/time, 2026-12-25); side by side on two cores the two took 104
    and 81 s. CHOP at CLK/4 and the faster filter take about 0.7 of the
    earlier run's time, and one chain run takes 0.9 to 1.2 minutes of one
    thread, within the 1.5 minutes aimed at. The figure moves by a third
    from run to run here, so the CI record of section 11 of the datasheet
    is the one to compare.

10.14 Detector spread bench past its cost bound in make spread-check
    ``make spread-check`` on e97c027, with the clamp's series resistor, read
    the detector's cheap spread bench at 0.36 of its full bench's time a seed
    against the bound of a third (0.30 on 651be56), so doc/spreads.md does
    not accept it, while every offset agreed within 0.4 uV and the sigma
    within 0.03 %. The minutes come from the time stamps of runs that share
    six cores side by side. Alone on one idle core, at tt on the nominal
    instance (``signoff sim`` of each bench, /usr/bin/time), the cheap bench
    took 10.1 s of CPU against 40.6 s for the full bench, 0.25, and on
    67514a1, before the change, 16.4 s against 47.0 s, 0.35. In the sign-off
    run of e97c027 the 30 seeds took 0.18 minutes each against 0.23 for
    aecefbd. The record stands as run, and the item is listed in
    signoff/pending.
