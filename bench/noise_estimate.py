import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
OSR = 64
CS1 = 1.5e-12
CI1 = 3.0e-12
CP = 0.3e-12
C_OUT = 0.35e-12

NAMES = ("white_v2hz", "gm_s", "flicker_v2")
COMMON_MODES = ("int1_out_cm_mv", "ota1_out_cm_mv")
COMMON_MODE_MV = 20


def ktc_v2(temp_k, cs=CS1, osr=OSR):
    return 4 * BOLTZMANN * temp_k / (osr * cs)


def noise_factor(white_v2hz, gm_s, temp_k):
    return white_v2hz / (16 / 3 * BOLTZMANN * temp_k / gm_s) - 1


def feedback_and_load(cs=CS1, ci=CI1, cp=CP, c_out=C_OUT):
    beta = ci / (ci + cs + cp)
    c_load = c_out + ci * (cs + cp) / (ci + cs + cp)
    return beta, c_load


def ota_v2(temp_k, n, beta, c_load, cs=CS1, cp=CP, osr=OSR):
    return 4 / 3 * (1 + n) * BOLTZMANN * temp_k * beta / (c_load * osr) * (1 + cp / cs) ** 2


def estimate(temp_k, white_v2hz, gm_s, flicker_v2):
    n = noise_factor(white_v2hz, gm_s, temp_k)
    beta, c_load = feedback_and_load()
    terms = {"ktc": ktc_v2(temp_k), "thermal": ota_v2(temp_k, n, beta, c_load), "flicker": flicker_v2}
    return n, terms, math.sqrt(sum(terms.values()))


def read_figures(path):
    figures = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) in NAMES + COMMON_MODES:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES + COMMON_MODES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no figure for {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ValueError(f"{path}: {name} = {figures[name]} is not a positive number")
    for name in COMMON_MODES:
        if not abs(figures[name]) <= COMMON_MODE_MV:
            raise ValueError(f"{path}: {name} = {figures[name]}, more than {COMMON_MODE_MV} mV off vcm")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    figures = read_figures(os.path.join(folder, "run.log"))
    n, terms, total = estimate(temp_k, figures["white_v2hz"], figures["gm_s"], figures["flicker_v2"])
    print(f"noise_factor = {n:.3f}")
    for name, value in terms.items():
        print(f"{name}_uvrms = {math.sqrt(value) * 1e6:.3f}")
    print(f"input_uvrms = {total * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        sys.exit(1)
