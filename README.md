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

The figures below come from `signoff run signoff/orodic.toml` on the
schematic (no block is drawn yet), with the chain of all analog blocks as
transistors and the controller's RTL in Icarus through d_cosim. The datasheet
(doc/datasheet.rst) gives every figure with its corner.

The table gives the worst figure of each row over the corners that the row
covers (tt, ss_cold and ff_hot, and x = -0.5, 0 and +0.5 where the row has
them), from the run of 2026-12-23.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Transfer error at tt | ±3 LSB | -1 LSB | tt, x = 0 and +0.5 | chain, schematic |
| Transfer error, every corner | ±8 LSB | +4 LSB | ff_hot, x = +0.5 | chain, schematic (C/V not drawn yet) |
| Transfer error, PD released early in its window | ±3 LSB | -1 LSB | tt, x = +0.5 | chain_early, schematic |
| Wake-up to the first code within the limit | 500 us | 317.3 us | every corner | chain, schematic |
| Active supply current at tt | 120 uA | 68.7 uA | tt, x = -0.5 | chain, schematic |
| Power-down current, VDDA and VCM | 100 nA | 70.3 nA | ff_hot | powerdown, schematic |
| C/V loop phase margin, both phases | 55 deg | 61.0 deg | ff_hot | cv_loop, schematic |
| C/V op-amp gain-bandwidth at tt | 9 MHz | 10.7 MHz | tt | cv_loop, schematic |
| Rectifier loop phase margins | 45 deg | 57.0 deg | ff_hot | detector_loop, schematic |
| Reference buffer phase margin | 55 deg | 62.7 deg | ff_hot | buffer_loop, schematic |
| Bias start-up | 20 us | 10.8 us | ss_cold | bias_start, schematic |
| Mismatch sigma at x = +0.5 (stretch) | 2 LSB | 134 LSB, unmet | tt, 10 samples | chain, schematic |

The model, the logic bench, the flow and the C/V layout are not built yet,
and their rows stand in `signoff/pending` with every other open item. One
chain run takes 1 min 44 s of one thread at tt.

## Use

The project needs the sign-off command `signoff`, ngspice with d_cosim and
Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3.11 and GNU make.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

One conversion at tt, x = +0.5 (installs the Python packages and builds the
controller first; `make chain X=-0.5` picks another point):

    make chain

All tests, the unit tests of the code reader and the whole sign-off run:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top level `orodic.spice` |
| rtl/ | Controller in SystemVerilog |
| benches/ | ngspice testbenches, and the controller's d_cosim wrapper |
| orodic/ | Python reader of ngspice raw files and the chain's figures |
| signoff/ | Sign-off configuration, the specification's limits and the pending list |
| tests/ | Unit tests, their synthetic inputs and the planted faults |
| doc/ | Datasheet, design review and design notes |
