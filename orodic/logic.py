# ==============================================================================
# logic.py    Controller benches on the RTL and its netlist
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "orodic_ctrl.sv"
MODEL = ROOT / "model" / "orodic_model.sv"
BENCH = ROOT / "benches" / "logic" / "orodic_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "orodic_ctrl_reset_tb.sv"
FRAME = ROOT / "benches" / "logic" / "orodic_frame.svh"
CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = "orodic_ctrl_netlist.v"
TOOLS = ("yosys", "iverilog", "vvp")
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# run name, figure it prints
RUNS = {
    "bench_rtl":     "failures",
    "bench_netlist": "failures",
    "reset_rtl":     "unknown_outputs",
    "reset_netlist": "unknown_outputs",
}


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures from the simulation logs
# ------------------------------------------------------------------------------
def figure(text, name):
    found = []
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if not words or words[0] != name:
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if match is None:
            raise LogicError(f"unreadable line {line.strip()!r}")
        found.append(int(match.group(1)))
    if not found:
        raise LogicError(f"no line '{name} = N'")
    if len(found) > 1:
        raise LogicError(f"{len(found)} lines give {name}")
    return found[0]


def figures(folder):
    folder = Path(folder)
    values = {}
    for run, name in RUNS.items():
        log = folder / f"{run}.log"
        try:
            values[run] = figure(log.read_text(), name)
        except OSError as error:
            raise LogicError(f"{run}: {error}") from error
        except LogicError as error:
            raise LogicError(f"{run}: {error} in {log}") from error

    result = {
        "failures_rtl":            values["bench_rtl"],
        "failures_netlist":        values["bench_netlist"],
        "unknown_outputs_rtl":     values["reset_rtl"],
        "unknown_outputs_netlist": values["reset_netlist"],
    }
    result["failures"] = result["failures_rtl"] + result["failures_netlist"]
    result["unknown_outputs"] = result["unknown_outputs_rtl"] + result["unknown_outputs_netlist"]
    return result


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} failed with exit code {done.returncode}, see {log}")


def synthesis_script(liberty, netlist):
    return f"""\
read_liberty -lib {liberty}
read_slang {CONTROLLER}
hierarchy -check -top orodic_ctrl
synth -flatten -top orodic_ctrl
dfflibmap -liberty {liberty} -dont_use *lpflow*
abc -liberty {liberty} -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
select -assert-none t:$*
stat -liberty {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""


def synthesise(folder, cells):
    # abc hangs under a long TMPDIR or with TERM unset
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("TERM", "dumb")
    script = folder / "synth.ys"
    script.write_text(synthesis_script(cells / "lib" / LIBERTY, folder / NETLIST))
    run(["yosys", "-q", "-l", str(folder / "synth.log"), "-s", str(script)],
        folder / "synth.stdout.log", env)
    if not (folder / NETLIST).is_file():
        raise LogicError(f"yosys wrote no netlist, see {folder / 'synth.log'}")


def compile_runs(folder, cells):
    library = [str(cells / "verilog" / "primitives.v"), str(cells / "verilog" / "sky130_fd_sc_hd.v")]
    netlist = library + [str(folder / NETLIST)]
    sources = {
        "bench_rtl":     [str(CONTROLLER), str(MODEL), str(BENCH)],
        "bench_netlist": netlist + [str(MODEL), str(BENCH)],
        "reset_rtl":     [str(CONTROLLER), str(RESET_BENCH)],
        "reset_netlist": netlist + [str(RESET_BENCH)],
    }
    for name, files in sources.items():
        defines = CELL_DEFINES if name.endswith("netlist") else []
        run(["iverilog", "-g2012", *defines, f"-I{FRAME.parent}", "-o", str(folder / f"{name}.vvp"), *files],
            folder / f"{name}.compile.log")


def simulate(folder, name):
    run(["vvp", "-n", str(folder / f"{name}.vvp")], folder / f"{name}.log")


def show_failures(folder, limit=20):
    for name in RUNS:
        log = folder / f"{name}.log"
        if not log.is_file():
            continue
        lines = [line for line in log.read_text().splitlines() if line.startswith("FAIL")]
        for line in lines[:limit]:
            print(f"logic: {name}: {line}", file=sys.stderr)
        if len(lines) > limit:
            print(f"logic: {name}: {len(lines) - limit} more failures in {log}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.logic")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic/run)")
    options = parser.parse_args(argv)

    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError(f"{', '.join(missing)} not found")
        if "PDK_ROOT" not in os.environ:
            raise LogicError("PDK_ROOT is not set")
        cells = Path(os.environ["PDK_ROOT"]) / CELLS
        for path in (CONTROLLER, MODEL, BENCH, RESET_BENCH, FRAME, cells / "lib" / LIBERTY,
                     cells / "verilog" / "primitives.v", cells / "verilog" / "sky130_fd_sc_hd.v"):
            if not path.is_file():
                raise LogicError(f"{path} is missing")

        folder.mkdir(parents=True, exist_ok=True)
        for name in RUNS:
            (folder / f"{name}.log").unlink(missing_ok=True)
        synthesise(folder, cells)
        compile_runs(folder, cells)
        with ThreadPoolExecutor(max_workers=2) as pool:
            for done in [pool.submit(simulate, folder, name) for name in RUNS]:
                done.result()
        result = figures(folder)
    except LogicError as error:
        show_failures(folder)
        print(f"logic: {error}", file=sys.stderr)
        return 1

    show_failures(folder)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
