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

The figures below come from single runs of `signoff sim` of 2026-12-23 on
the schematic of every block except the C/V converter, which is simulated
from its extracted layout, with the controller's RTL in Icarus through
d_cosim. The C/V converter's own figures come from `signoff run
signoff/cv.toml` on its extracted layout. The datasheet (doc/datasheet.rst)
gives every figure with its corner.

The table gives the worst figure of each row over the corners that the row
covers (tt, ss_cold and ff_hot, and x = -0.5, 0 and +0.5 where the row has
them).

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Transfer error at tt | ±3 LSB | 0 LSB | tt, every x | chain, schematic with extracted C/V |
| Transfer error, every corner | ±8 LSB | ±1 LSB | ss_cold and ff_hot | chain, schematic with extracted C/V |
| Transfer error, PD released early in its window | ±3 LSB | 0 LSB | tt, x = +0.5 | chain_early, schematic with extracted C/V |
| Wake-up to the first code within the limit | 500 us | 317.3 us | every corner | chain |
| Active supply current at tt | 120 uA | 75.4 uA | tt | chain |
| Power-down current, VDDA and VCM | 100 nA | 21.9 nA | ff_hot | powerdown, schematic |
| C/V loop phase margin, both phases | 55 deg | 62.3 deg | ff_hot | cv_loop, extracted |
| C/V op-amp gain-bandwidth at tt | 9 MHz | 9.64 MHz | tt | cv_loop, extracted |
| Rectifier loop phase margins | 45 deg | 47.9 deg | ff_hot | detector_loop, schematic |
| Reference buffer phase margin, track and hold | 55 deg | 72.9 deg | ss_cold | buffer_loop, schematic |
| Bias start-up | 20 us | 10.8 us | ss_cold | bias_start, schematic |
| Mismatch sigma at x = +0.5 (stretch) | 2 LSB | 1.42 LSB | tt, 10 samples | chain |
| Mismatch sigma at x = -0.5 (stretch) | 2 LSB | 0.42 LSB | tt, 10 samples | chain |
| Detector offset at VDET | ±0.3 mV | +0.445 mV, unmet | ss_cold | detector, schematic |

The detector's offset at ss_cold and at the crossings of the ranges
(doc/crossings.md) is open, as are the model, the logic bench and the
controller's flow. Each stands in `signoff/pending` with its reason. One chain
run takes about 9 min of one thread at tt.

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
| layout/ | KLayout script that draws the C/V converter into build/gds |
| benches/ | ngspice testbenches, and the controller's d_cosim wrapper |
| orodic/ | Python reader of ngspice raw files and the chain's figures |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| crossings/ | Corners at the crossings of the ranges, and the writer of doc/crossings.md |
| tests/ | Unit tests, their synthetic inputs and the planted faults |
| doc/ | Datasheet, design review and design notes |
