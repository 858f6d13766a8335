import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_blocks
import model_run
import spectrum

LEVELS = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
DC_CLOCKS = 4096
TONE = 17e3
AMPLITUDES_DBFS = (-6, -5, -4, -3, -2, -1)

# a stable loop's mean over the second half of the run follows its input within this
STABLE_PCT = 1.0

# a tone's figure moves about 0.6 dB with its phase alone, so a larger tone counts as carried
# linearly while its sndr stays within this of the -6 dBFS figure
LINEAR_DB = 1.0


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # overload hardly depends on the circuit noise, and the noise deck does not settle at two crossings
    params, curves, record = model_blocks.characterise(work, with_noise=False)
    model_blocks.write_params(work / "params.txt", params, curves)
    for name in ("ota1_range_mv", "ota2_range_mv", "sum_range_mv"):
        print(f"{name} = {record[name]:.1f}")
    image = model_run.compile(work)

    # largest dc input, either sign, up to which every level converts
    stable = 0.0
    for level in LEVELS:
        errors = []
        for sign in (1, -1):
            bits = model_run.run_dc(image, work / "params.txt", sign * level * params["vref"], DC_CLOCKS, work)
            errors.append(abs(np.mean(bits[DC_CLOCKS // 2:]) - sign * level) * 100)
        print(f"dc_error_{level * 100:.0f}_pct = {max(errors):.3f}")
        if max(errors) > STABLE_PCT:
            break
        stable = level
    print(f"max_input_fs = {stable:.2f}")

    # largest tone at the top of the band up to which the sndr stays near that of -6 dBFS
    frequency = model_run.on_bin(TONE)
    figures = {}
    for dbfs in AMPLITUDES_DBFS:
        amplitude = params["vref"] * 10 ** (dbfs / 20)
        bits = model_run.run_tone(image, work / "params.txt", frequency, amplitude,
                                  model_run.LEAD + model_run.RECORD, work)
        figures[dbfs] = spectrum.sndr_db(bits[model_run.LEAD:])
        print(f"sndr_17k_m{-dbfs}_db = {figures[dbfs]:.2f}")
    floor = figures[AMPLITUDES_DBFS[0]] - LINEAR_DB
    linear = max(dbfs for dbfs in AMPLITUDES_DBFS
                 if all(figures[smaller] >= floor for smaller in AMPLITUDES_DBFS if smaller <= dbfs))
    print(f"linear_tone_dbfs = {linear}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError, model_blocks.BlockError) as error:
        print(f"model_range: {error}", file=sys.stderr)
        sys.exit(1)
