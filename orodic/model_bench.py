# ==============================================================================
# model_bench.py    Command benches model and model_sweep
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import chain, frame, model, spice
from .raw import RawError

SWEEP_POINTS = 33


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set")
    return value


def block_parameters(header, netlist, folder):
    logs = {}
    for block, (deck, _) in model.BLOCKS.items():
        logs[block] = spice.run(spice.ROOT / deck, header, netlist, folder / block)
    return model.parameters(logs)


def agreement(folder, header, netlist):
    """Model code less the transistors' code at the run's x."""
    x = float(_environment("SIGNOFF_X"))
    limit = float(_environment("SIGNOFF_TRANSFER_LIMIT_LSB"))

    # The chain runs beside the block benches, on one thread of its own
    chain_folder = folder / "chain"
    transistors = spice.start(spice.ROOT / "benches/chain.sp", header, netlist, chain_folder)
    try:
        params = block_parameters(header, netlist, folder)
        vvp = model.compile_model(folder / "model")
        result = model.run(vvp, x, params)
    finally:
        spice.finish(transistors, chain_folder)
    measured = chain.figures(chain_folder / "chain.raw", x, limit)

    print_parameters(params)
    print(f"model_code = {result['code']}")
    print(f"model_code_real = {result['code_real']:.4f}")
    print(f"chain_code = {measured['code']}")
    print(f"difference_lsb = {result['code'] - measured['code']}")


def sweep(folder, header, netlist):
    """The model over 33 values of x, and its nonlinearity."""
    params = block_parameters(header, netlist, folder)
    vvp = model.compile_model(folder / "model")

    points = [-0.5 + i/(SWEEP_POINTS - 1) for i in range(SWEEP_POINTS)]
    ideal, real, errors = [], [], []
    lines = ["x,ideal,code,code_real"]
    for x in points:
        result = model.run(vvp, x, params)
        ideal.append(model.ideal_code(x))
        real.append(result["code_real"])
        errors.append(result["code"] - model.ideal_code(x))
        lines.append(f"{x:.6f},{ideal[-1]:.4f},{result['code']},{result['code_real']:.4f}")
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")

    # The ideal code falls with x, so the points are taken in rising code
    order = sorted(range(len(points)), key=lambda i: ideal[i])
    inl = model.endpoint_inl([ideal[i] for i in order], [real[i] for i in order])

    print_parameters(params)
    print(f"error_max_lsb = {max(errors, key=abs):.4f}")
    print(f"inl_lsb = {inl:.4f}")


def print_parameters(params):
    for name, value in sorted(params.items()):
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.model_bench")
    parser.add_argument("bench", choices=["agreement", "sweep"])
    options = parser.parse_args(argv)

    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        if options.bench == "agreement":
            agreement(folder, header, netlist)
        else:
            sweep(folder, header, netlist)
    except (model.ModelError, spice.SpiceError, RawError, frame.FrameError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
