import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
PACKAGE = "lodsig_params.sv"

FCLK = 2.56e6
VREF = 0.8
RECORD = 65536
LEAD = 256
TONES = (1e3, 3e3, 7e3, 11e3, 17e3)
TONE_AMPLITUDE = 0.5 * VREF
PEAK_FREQUENCY = 3e3
PEAK_AMPLITUDE = VREF * 10 ** (-3 / 20)


def sources():
    # the package must be read before the modules that use it
    others = sorted(path for path in MODEL.glob("*.sv") if path.name != PACKAGE)
    return [MODEL / PACKAGE] + others


def compile(workdir, top="lodsig_model_tb"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed for {top}:\n{result.stderr.strip()}")
    return image


def plusargs(params_path, **values):
    arguments = [f"+params={params_path}"] if params_path else []
    arguments += [f"+{name}={value}" for name, value in values.items() if value is not None]
    return arguments


def start(image, arguments):
    command = ["vvp", "-n", str(image)] + arguments
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process, bits_path, clocks):
    output, errors = process.communicate()
    text = output + errors
    if process.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise RuntimeError(f"vvp failed:\n{text.strip()}")
    return read_bits(bits_path, clocks)


def read_bits(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no bit file")
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            field = line.strip()
            if field == "1":
                bits.append(1)
            elif field == "0":
                bits.append(-1)
            else:
                raise ValueError(f"{path}:{number}: {field!r} is not a bit")
    if len(bits) != clocks:
        raise ValueError(f"{path}: {len(bits)} bits, expected {clocks}")
    return np.array(bits, dtype=int)


def tone_arguments(params_path, frequency, amplitude, clocks, bits_path, seed):
    return plusargs(params_path, frequency=repr(float(frequency)), amplitude=repr(float(amplitude)),
                    clocks=int(clocks), bits=bits_path, seed=seed)


def run_tone(image, params_path, frequency, amplitude, clocks, workdir, seed=None):
    bits_path = Path(workdir) / f"tone_{frequency:.0f}_{amplitude:.4f}.txt"
    bits_path.unlink(missing_ok=True)
    process = start(image, tone_arguments(params_path, frequency, amplitude, clocks, bits_path, seed))
    return finish(process, bits_path, clocks)


def run_dc(image, params_path, level, clocks, workdir):
    bits_path = Path(workdir) / f"dc_{level:+.4f}.txt"
    bits_path.unlink(missing_ok=True)
    process = start(image, plusargs(params_path, level=repr(float(level)), clocks=int(clocks),
                                    bits=bits_path))
    return finish(process, bits_path, clocks)


def on_bin(frequency, record=RECORD, fclk=FCLK):
    """The nearest frequency with a whole number of cycles in the record.

    The Hann window's side lobes of a tone between bins sit at -32 dB two bins out, far above
    the loop's noise, so every measured tone is moved onto a bin.
    """
    return round(frequency * record / fclk) * fclk / record


def measure(image, params_path, workdir, seed=None, tones=TONES, amplitude=TONE_AMPLITUDE,
            peak=True, record=RECORD, lead=LEAD, jobs=None):
    """SNDR of each tone and the lowest of them, and the peak figure.

    The runs go side by side, up to jobs at a time.
    """
    workdir = Path(workdir)
    clocks = lead + record
    runs = [(on_bin(frequency, record), amplitude) for frequency in tones]
    if peak:
        runs.append((on_bin(PEAK_FREQUENCY, record), PEAK_AMPLITUDE))
    jobs = jobs or os.cpu_count() or 1

    results = []
    waiting = list(enumerate(runs))
    running = []
    while waiting or running:
        while waiting and len(running) < jobs:
            index, (frequency, level) = waiting.pop(0)
            bits_path = workdir / f"tone_{index}.txt"
            bits_path.unlink(missing_ok=True)
            arguments = tone_arguments(params_path, frequency, level, clocks, bits_path, seed)
            running.append((index, start(image, arguments), bits_path))
        index, process, bits_path = running.pop(0)
        bits = finish(process, bits_path, clocks)
        results.append((index, spectrum.sndr_db(bits[lead:])))
    figures = [figure for _, figure in sorted(results)]

    tone_figures = dict(zip(tones, figures[: len(tones)]))
    summary = {"tones": tone_figures, "sndr_db": min(tone_figures.values())}
    if peak:
        summary["peak_sndr_db"] = figures[-1]
    return summary


def main():
    parser = argparse.ArgumentParser(description="SNDR of the real-number model")
    parser.add_argument("params", nargs="?", help="parameter file, all blocks ideal without it")
    parser.add_argument("--workdir", help="folder for the image and the bit files")
    parser.add_argument("--seed", type=int, help="noise seed in place of the file's")
    options = parser.parse_args()

    workdir = options.workdir or tempfile.mkdtemp(prefix="lodsig_model_")
    params_path = os.path.abspath(options.params) if options.params else None
    image = compile(workdir)
    summary = measure(image, params_path, workdir, seed=options.seed)
    print(f"sndr_db = {summary['sndr_db']:.2f}")
    print(f"peak_sndr_db = {summary['peak_sndr_db']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
