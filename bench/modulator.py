import os
import re
import subprocess
import sys
from pathlib import Path

import model_blocks
import model_run
import sinc2

ROOT = Path(__file__).resolve().parents[1]
DECK_FIGURES = ("power_uw", "int1_cm_mv", "int2_cm_mv", "retime_errors", "decision_errors",
                "y1_swing_v", "y2_swing_v", "w_swing_v")
RESET_CLOCKS = 3


def deck_text(header, netlist, level):
    title, body = (ROOT / "bench" / "modulator.sp").read_text().split("\n", 1)
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match.group(1)}", body, flags=re.M)
    return f"{title}\n{header}.param dc_level={level}\n.include {netlist}\n{body}"


def transistors(header, netlist, level, folder):
    deck = folder / "run.sp"
    deck.write_text(deck_text(header, netlist, level))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise model_blocks.BlockError(f"modulator: ngspice exit {result.returncode}")
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise model_blocks.BlockError(f"modulator: {line.strip()}")
    return model_blocks.figures(text, DECK_FIGURES, "modulator"), text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_DC_LEVEL"])
    header = model_blocks.header_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    figures, _ = transistors(header, netlist, level, folder)
    for name in DECK_FIGURES:
        print(f"{name} = {figures[name]:g}")
    bits = sinc2.read_bits(folder / "bits.txt")
    mean = sinc2.sinc2_mean(bits)
    print(f"mean = {mean:.6f}")
    print(f"error_pct = {abs(mean - level) * 100:.4f}")

    # the model beside the transistors, with the block parameters of the model bench; the transient
    # carries no device noise, so neither does the model here
    work = folder / "model"
    params, curves, _ = model_blocks.characterise(work, netlist, with_noise=False)
    model_blocks.write_params(work / "params.txt", params, curves)
    image = model_run.compile(work)
    model_bits = model_run.run_dc(image, work / "params.txt", level * params["vref"], sinc2.CLOCKS, work)
    model_mean = sinc2.sinc2_mean([int(bit) for bit in model_bits][-sinc2.CLOCKS:])
    print(f"model_mean = {model_mean:.6f}")
    print(f"gap_pct = {abs(mean - model_mean) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError, model_blocks.BlockError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
