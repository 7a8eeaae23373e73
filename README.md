# ORODIC

ORODIC is a SKY130 hard macro that reads a differential-capacitance pressure
sensor and returns the 10-bit offset-binary code 1024·C1/(C1+C2). It works by
time-multiplexed ratiometric detection. One C/V converter and one precision
full-wave detector measure C1+C2 first and then C1 alone. The detector voltage
of the total phase is held on a MIM capacitor and buffered as the reference of
a 10-bit charge-redistribution SAR, whose array samples the detector voltage
of the C1 phase. Both voltages are measured from VCM, so the gain and drift of
the shared C/V converter and detector cancel in the code. The macro runs from
1.62 to 1.98 V and from -40 to 85 C on 1.8 V devices, with no trim.

```
 probe ──┬── C1 ── E1 ─────────────────┐
         └── C2 ── E2 ──┬─ s_tot ──────┤ vg  ┌───────┐ vcv ┌──────────┐ vdet
                        └─ s_c1 ── VCM      │  C/V  ├────▶│ detector ├──┬──────────┐
                                            │ Rf‖Cf │     │ FWR, RC² │  │ track    │ sample
                                            └───────┘     └──────────┘  ▼          ▼
 CLK, PD, RST_N ─▶ controller ─▶ switch drivers        C_H ─▶ buffer ─VREF─▶ array ─▶ comparator ─┐
 CODE[9:0], VALID ◀─ phases, hold, SAR search ◀──────────────────────────────────────── decision ──┘
 bias (beta multiplier, start-up, PD) ─▶ every op-amp and the comparator
```

## Results

The figures below come from the sign-off run of 2026-12-25 (`make signoff`,
run by `.ci/run` on a fresh clone of commit b825c8e on six cores), with every
analog block as transistors, the C/V converter simulated from its extracted
layout folded to its schematic's devices and the other blocks from their
schematics, and the controller's RTL in Icarus through d_cosim.
The datasheet (doc/datasheet.rst) gives every figure with its corner.

The table gives the worst figure of each row over the corners that the row
covers (tt, ss_cold and ff_hot, and x = -0.5, 0 and +0.5 where the row has
them).

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Transfer error at tt | ±3 LSB | -1 LSB | tt, x = 0 and +0.5 | chain, schematic with extracted C/V |
| Transfer error, every corner | ±8 LSB | +1 and -1 LSB | ss_cold every x; tt x = 0 and +0.5, ff_hot every x | chain, schematic with extracted C/V |
| Transfer error, PD released early in its window | ±3 LSB | -1 LSB | tt, x = +0.5 | chain_early |
| Transfer error at ff, 1.62 V, 85 C, passives low | ±8 LSB | +4 LSB | x = +0.5 | chain, schematic with extracted C/V |
| Change of VDET over each phase's last probe period | 0.05 LSB | 0.031 LSB | ff_hot, x = +0.5 | chain |
| Wake-up to the first code within the limit | 500 us | 317.3 us | every corner | chain |
| Active supply current at tt | 120 uA | 75.4 uA | tt | chain |
| Power-down current, VDDA and VCM | 100 nA | 21.8 nA | ff_hot | powerdown, schematic |
| C/V loop phase margin, both phases | 55 deg | 62.3 deg | ff_hot | cv_loop, extracted |
| C/V op-amp gain-bandwidth at tt | 9 MHz | 9.64 MHz | tt | cv_loop, extracted |
| Rectifier loop phase margins, 0.1 to 0.45 V from VCM | 45 deg | 49.2 deg | ff_hot, clamp loop at 0.45 V | detector_loop, schematic |
| Half-wave stage's clamp and rectifier loops, 0.1 to 0.45 V | 45 deg | 49.2 deg | ff_hot, clamp loop at 0.45 V | detector_loop, schematic |
| Detector offset at VDET | ±0.3 mV | +0.199 mV | ss_cold | detector, schematic |
| Detector's code error at the three test points | ±0.6 LSB | -0.56 LSB | tt, x = 0 | detector, schematic |
| Array's leak into VDET | 0.1 nA | 0.033 nA | ff, 1.62 V, 85 C | array_leak, schematic |
| Reference buffer phase margin, track and hold | 55 deg | 72.9 deg | ss_cold | buffer_loop, schematic |
| Bias start-up | 20 us | 10.8 us | ss_cold | bias_start, schematic |
| Model against transistors at tt | ±2 LSB | +1 LSB | tt, x = 0 and +0.5 | model (block benches, model, chain) |
| Model nonlinearity over 33 points (stretch) | 1 LSB | 0.11 LSB | tt | model_sweep, model with extracted C/V parameters |
| Controller testbench failures | 0 | 0 | RTL and netlist | logic, Icarus |
| Controller outputs unknown after RST_N | 0 | 0 | RTL and netlist | logic, Icarus |
| Controller setup slack at 20 MHz, 5 % derate | 0 ns | 12.65 ns | slow | flow, routed |
| Controller hold slack, 5 % derate | 0 ns | 0.118 ns | fast | flow, routed |
| Routing, antenna and DRC violations | 0 | 0 | controller | flow, routed |
| Mismatch sigma at x = +0.5 (stretch) | 2 LSB | 0.94 LSB | tt, 10 samples | chain |
| Mismatch sigma at x = -0.5 (stretch, make records on b825c8e) | 2 LSB | 0.52 LSB | tt, 10 samples | chain |

Every row of the sign-off is met, and its last line is `SIGNOFF PASS orodic`.
What stays open is the detector at the crossings of the ranges, which no
sign-off row covers. `make crossings` runs four of them (ss_cold, ff at
1.62 V and 85 C with passives low, ss at 1.62 V and -40 C with passives low,
and ff at 1.98 V and 85 C with passives high; doc/crossings.md, run on
3d724b2): the detector's offset reaches +2.24 mV and its code error
+4.60 LSB at ff, 1.62 V, 85 C, the change of VDET over the last probe period
0.065 LSB at ss, 1.62 V, -40 C with passives low, and the chain reads up to
+4 LSB there against the plan's aim of 3, within the specification's 8. ss
at 1.62 V and 85 C is not among them; there, with passives high, one chain
run reads +7 LSB at x = +0.5 (design notes, 3.21). The item stands in
`signoff/pending` with its figures and its three recorded attempts, beside
the record of `make spread-check` on e97c027, which does not accept the
detector's cheap spread bench on its run time (0.36 of the full bench's
time a seed against a third, side by side on six cores; design notes,
10.14).

The whole of `.ci/run` ran on two fresh clones of commit b825c8e with an
empty HOME, side by side on 2026-12-25 (`/usr/bin/time -v`, user plus system
time), against a budget of 150 CPU-minutes and 100 minutes on two cores:

| Cores | CPU-minutes | Wall time (min) | Exit |
|---|---|---|---|
| 2 (`taskset -c 0,1`, `nproc` 2) | 94.3 | 48.3 | 0, cv SIGNOFF PASS, orodic SIGNOFF PASS |
| 6 (`taskset -c 2-7`) | 101.4 | 18.4 | 0, cv SIGNOFF PASS, orodic SIGNOFF PASS |

The run of aecefbd took 96.4 and 96.3 CPU-minutes (49.5 and 17.4 min) on the
same two set-ups. One chain run at tt took 1.9 minutes of one thread in the
six-core run. Section 11 of the datasheet gives the budget by bench and
doc/runtime.md every bench and corner.

## Use

The project needs the sign-off command `signoff`, ngspice with d_cosim,
Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the
sky130A kit under `$PDK_ROOT`, Python 3.11 and GNU make.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

One conversion at tt, x = +0.5 (installs the Python packages and builds the
controller first; `make chain X=-0.5` picks another point):

    make chain

All tests, the unit tests of the Python code and the whole sign-off run:

    make test

The controller through the kit's OpenROAD flow alone (output in build/flow),
the block benches and the chain at the crossings of the ranges, the long records (the
model's, which read the last sign-off run's offset sigmas, and the chain's ten
mismatch seeds at x = -0.5), the chain deck against its tight reference
(doc/accuracy.md), the folded C/V extraction against Magic's netlist
(doc/fold.md), the offset spread benches against their full benches
(doc/spreads.md) and the run time of the last sign-off run (doc/runtime.md)
are make targets outside the test:

    make flow
    make crossings
    make records
    make accuracy
    make fold-check
    make spread-check
    make runtime

Every drawn block is laid out, extracted by `signoff extract` and folded to
its schematic's devices by `make extract` (part of `make all`), and every
bench simulates the folded netlist in build/folded.

The benches take the controller's frame counts from the localparams of
rtl/orodic_ctrl.sv through two generated includes, benches/frame.spice and
benches/logic/orodic_frame.svh. `make frame` writes both again after a change
of the frame, and a unit test fails while either is out of date.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top level `orodic.spice` |
| rtl/ | Controller in SystemVerilog |
| model/ | Real-number model of the analog chain, and its one-conversion top |
| flow/ | OpenROAD flow settings, constraints and script of the controller |
| records/ | Records of the model and the chain outside CI, and the writer of doc/records.md |
| layout/ | KLayout script that draws the C/V converter into build/gds |
| benches/ | ngspice testbenches, the controller's d_cosim wrapper, and the controller's SystemVerilog testbenches in benches/logic |
| orodic/ | Python code of the command benches (model, logic, flow), the chain's figures, the fold of extracted netlists, the accuracy, fold and spread comparisons and the run-time table |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| crossings/ | Corners at the crossings of the ranges, and the writer of doc/crossings.md |
| accuracy/ | Configuration that runs the chain deck beside its tight reference |
| fold/ | Configuration that runs the C/V converter's folded and unfolded extractions |
| spreads/ | Configuration that runs the offset spread benches beside their full benches |
| tests/ | Unit tests, their synthetic inputs and the planted faults |
| doc/ | Datasheet, design review, design notes, records, their plots and the generator of the datasheet's rows table |
