import os
import subprocess
import sys
from pathlib import Path

import model_blocks
import model_run

def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    params, curves, record = model_blocks.characterise(work)
    model_blocks.write_params(work / "params.txt", params, curves)
    for name, value in record.items():
        print(f"{name} = {value:.4f}")

    # the stretch figure is stated at the typical corner only
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    image = model_run.compile(work)
    summary = model_run.measure(image, work / "params.txt", work, peak=typical, jobs=1)
    for frequency, value in summary["tones"].items():
        print(f"sndr_{frequency / 1e3:.0f}k_db = {value:.2f}")
    print(f"sndr_db = {summary['sndr_db']:.2f}")
    if typical:
        print(f"peak_sndr_db = {summary['peak_sndr_db']:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError, model_blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
