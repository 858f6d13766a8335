import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model_run  # noqa: E402
import sinc2  # noqa: E402

FIGURE = dict(figsize=(6.4, 3.6), dpi=100)


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def spectrum(folder, out):
    """Output spectrum of the model's lowest tone, Hann window, 65536 clocks."""
    values = figures(folder / "command.log")
    tones = [name for name in values if name.startswith("sndr_") and name.endswith("k_db")]
    worst = min(tones, key=values.get)
    index = tones.index(worst)
    bits = model_run.read_bits(folder / f"tone_{index}.txt", model_run.LEAD + model_run.RECORD)
    record = bits[model_run.LEAD:].astype(float)
    window = np.hanning(record.size)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    power /= power.max()
    frequency = np.arange(power.size) * model_run.FCLK / record.size

    plt.figure(**FIGURE)
    plt.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    plt.axvline(20e3, color="grey", linestyle="--", linewidth=0.8)
    plt.ylim(-160, 5)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("Power (dB of the tone)")
    plt.title(f"Model, {folder.name}, {worst[5:-4]} kHz at -6 dBFS: SNDR {values[worst]:.1f} dB")
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(out)


def dc_transfer(folders, out):
    """Transistor sinc2 means at their levels against the model's over a sweep of levels."""
    plt.figure(**FIGURE)
    transistor = []
    for folder in folders:
        values = figures(folder / "command.log")
        level = float(folder.name.split("dc_level_")[1])
        transistor.append((level, values["mean"], values["model_mean"]))
    params = folders[0] / "model" / "params.txt"
    work = Path("build/plots")
    image = model_run.compile(work)
    levels = np.linspace(-0.8, 0.8, 33)
    means = [sinc2.sinc2_mean(list(model_run.run_dc(image, params, level * 0.8, sinc2.CLOCKS, work)))
             for level in levels]
    plt.plot(levels, 100 * (np.array(means) - levels), "-", label=f"model, blocks at {folders[0].name.split('_dc')[0]}")
    points = np.array(transistor)
    plt.plot(points[:, 0], 100 * (points[:, 1] - points[:, 0]), "o", label="transistors, extracted int1")
    plt.xlabel("DC input (of full scale)")
    plt.ylabel("sinc2 mean - input (%FS)")
    plt.title("DC transfer error, last 128 of 192 bits")
    plt.grid(True, linewidth=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(out)


def bode(folder, out):
    """Open-loop response of the extracted ota1 into its lumped p1 load, from the model bench."""
    data = np.loadtxt(folder / "ota1" / "ota1_ac.txt")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.semilogx(frequency, 20 * np.log10(magnitude))
    top.set_ylabel("Gain (dB)")
    top.grid(True, which="both", linewidth=0.3)
    top.set_title(f"Extracted ota1 into its p1 load, {folder.name}")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)


def startup(folder, out):
    """Supply and block bias currents on the supply ramp."""
    data = np.loadtxt(folder / "startup.txt")
    time = data[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time, data[:, 1])
    top.set_ylabel("vdd (V)")
    top.grid(True, linewidth=0.3)
    top.set_title(f"Bias start-up, {folder.name}")
    for column, name in ((3, "ota1"), (5, "ota2"), (7, "ota_sum"), (9, "comparator")):
        bottom.plot(time, data[:, column] * 1e6, label=name)
    bottom.set_ylabel("Bias current (uA)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend()
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run's folders")
    parser.add_argument("runs", help="build/signoff of the run, for example of a clean-clone CI")
    parser.add_argument("--model", default="lodsig/spec/model/tt", help="model run folder for the spectrum")
    parser.add_argument("--bode", default="lodsig/spec/model/slow", help="model run folder for ota1's response")
    parser.add_argument("--startup", default="lodsig/spec/startup/slow_ramp_1e-05")
    parser.add_argument("--dc", default="lodsig/spec/modulator/tt_dc_level_*")
    options = parser.parse_args()
    runs = Path(options.runs)
    doc = ROOT / "doc"
    spectrum(runs / options.model, doc / "model_spectrum.png")
    bode(runs / options.bode, doc / "ota1_bode.png")
    startup(runs / options.startup, doc / "startup.png")
    dc_transfer(sorted(runs.glob(options.dc)), doc / "dc_transfer.png")


if __name__ == "__main__":
    main()
