#!/usr/bin/env python3
# ==============================================================================
# make_sar_dac.py    Writes cells/sar_dac.spice with one instance per unit
# ==============================================================================

"""Run from the project's root: python3 cells/make_sar_dac.py"""

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "sar_dac.spice"

BITS = 10
UNIT = "w=1.83 l=1.83"
HALF = "w=1.25 l=1.25"
REPLICA_UNITS = 1025
RULE = "* " + "=" * 78
SECTION = "* " + "-" * 78

# Bottom-plate switch width per bit (um) and bottom-plate wire load (fF)
SWITCH_WIDTH = {9: 4, 8: 2, 7: 1}
MINIMUM_WIDTH = 0.42
WIRE_LOAD = {9: 32, 8: 16, 7: 8, 6: 4}
MINIMUM_LOAD = 2

# The off PMOS sample switches see VDET only 0.34 V below their gate at 1.62 V.
# At l = 0.35 they drew 0.48 nA from VDET at ff, 1.62 V and 85 C, a sag of
# 0.48 mV through the ladder in the total phase; at l = 0.5 they draw 0.03 nA.
SAMPLE_PMOS_LENGTH = 0.5

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def number(value):
    return f"{value:g}"


def junctions(width):
    """Drain and source areas and perimeters of a single-finger device."""
    area = number(round(width * 0.29, 4))
    perimeter = number(round(2 * (width + 0.29), 4))
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def switch(name, drain, gate, source, pmos, width, length=None):
    model, bulk, shortest = (PFET, "VDDA", 0.35) if pmos else (NFET, "VSS", 0.15)
    length = length or shortest
    return (f"{name:<6} {drain:<5} {gate:<7} {source:<4} {bulk:<4} {model} "
            f"w={number(width)} l={number(length)} {junctions(width)}")


def ports():
    bits = range(BITS - 1, -1, -1)
    return [
        ".subckt sar_dac VDDA VSS VDET VREF VCM TOP TOPR SAMP SAMPB TOPS TOPSB",
        "+ " + " ".join(f"REFB{bit}" for bit in bits),
        "+ " + " ".join(f"CM{bit}" for bit in bits),
        "+ " + " ".join(f"CMB{bit}" for bit in bits),
    ]


def capacitors():
    lines = [
        SECTION,
        "* Capacitors",
        SECTION,
        "* Unit 7.84 fF (1.83 um square), so 1024 units match the 8 pF hold capacitor.",
        "* Every unit is its own instance, because copies made with m share one",
        "* mismatch draw.",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"* bit {bit}")
        for unit in range(2 ** bit):
            lines.append(f"xc{bit}_{unit:<3} TOP  bot{bit} {MIM} {UNIT}")
    lines += [
        "* dummy unit",
        f"xcd    TOP  botd {MIM} {UNIT}",
        "* Half unit at VREF while sampling and at VCM after, so the search rounds",
        f"xch    TOP  both {MIM} {HALF}",
        "",
        "* Replica top plate for the comparator's other input: it is released by the",
        "* same switch, so top-plate injection, kickback and VCM ripple are common mode.",
    ]
    for unit in range(REPLICA_UNITS):
        lines.append(f"xcr_{unit:<4} TOPR VCM  {MIM} {UNIT}")
    return lines


def top_switches():
    return [
        SECTION,
        "* Top-plate switches",
        SECTION,
        "* 2 um low-Vt pair, 13 kOhm at ss_cold at VCM",
        switch("xmtnt", "TOP", "TOPS", "VCM", False, 2),
        switch("xmtpt", "TOP", "TOPSB", "VCM", True, 2),
        switch("xmtnr", "TOPR", "TOPS", "VCM", False, 2),
        switch("xmtpr", "TOPR", "TOPSB", "VCM", True, 2),
    ]


def bottom_switches():
    lines = [
        SECTION,
        "* Bottom-plate switches",
        SECTION,
        "* A low-Vt pair of width W is 25 kOhm/W (um) at ss_cold between 0.9 and",
        "* 1.3 V. The MSB switches of 4 um settle 2 pF of series load to 0.1 LSB in",
        "* 120 ns, and below bit 7 the smallest device is already fast enough.",
    ]
    for bit in range(BITS - 1, -1, -1):
        width = SWITCH_WIDTH.get(bit, MINIMUM_WIDTH)
        plate = f"bot{bit}"
        lines += [
            f"* bit {bit}",
            switch(f"xms{bit}n", plate, "SAMP", "VDET", False, width),
            switch(f"xms{bit}p", plate, "SAMPB", "VDET", True, width, SAMPLE_PMOS_LENGTH),
            switch(f"xmr{bit}p", plate, f"REFB{bit}", "VREF", True, width),
            switch(f"xmc{bit}n", plate, f"CM{bit}", "VCM", False, width),
            switch(f"xmc{bit}p", plate, f"CMB{bit}", "VCM", True, width),
        ]
    lines += [
        "* dummy unit",
        switch("xmsdn", "botd", "SAMP", "VDET", False, MINIMUM_WIDTH),
        switch("xmsdp", "botd", "SAMPB", "VDET", True, MINIMUM_WIDTH, SAMPLE_PMOS_LENGTH),
        switch("xmcdn", "botd", "SAMPB", "VCM", False, MINIMUM_WIDTH),
        switch("xmcdp", "botd", "SAMP", "VCM", True, MINIMUM_WIDTH),
        "* half unit",
        switch("xmrhp", "both", "SAMPB", "VREF", True, MINIMUM_WIDTH),
        switch("xmchn", "both", "SAMPB", "VCM", False, MINIMUM_WIDTH),
        switch("xmchp", "both", "SAMP", "VCM", True, MINIMUM_WIDTH),
    ]
    return lines


def wire_loads():
    lines = ["* Wire loads", "cwt    TOP  VSS 60f", "cwr    TOPR VSS 60f"]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"cwb{bit}   bot{bit} VSS {WIRE_LOAD.get(bit, MINIMUM_LOAD)}f")
    return lines


def netlist():
    lines = [
        RULE,
        "* sar_dac.spice    Binary MIM array with bottom-plate switches",
        RULE,
        "* Generated by cells/make_sar_dac.py. Edit the script and run it again.",
        "",
    ]
    lines += ports() + [""]
    lines += capacitors() + [""]
    lines += top_switches() + [""]
    lines += bottom_switches() + [""]
    lines += wire_loads() + ["", ".ends sar_dac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
