import numpy as np

FCLK = 2.56e6
BAND = 20e3
SIGNAL_HALF_WIDTH = 1
DC_BINS = 3
SHORTEST = 1024


def tone_sndr_db(samples, fclk=FCLK, band=BAND, half_width=SIGNAL_HALF_WIDTH, window="hann"):
    """SNDR of a bin-centred tone over the band.

    The signal is the peak bin and the half_width bins either side of it, which is the whole Hann
    main lobe of a tone on a bin. Every other bin from DC_BINS up to the band edge is noise and
    distortion, the lower bins holding the leakage of DC.
    """
    if samples is None:
        raise ValueError("no record")
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the record is empty or not one-dimensional")
    if record.size < SHORTEST:
        raise ValueError(f"{record.size} samples, fewer than {SHORTEST}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")

    count = record.size
    if window == "hann":
        taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    elif window == "none":
        taper = np.ones(count)
    else:
        raise ValueError(f"unknown window {window}")
    power = np.abs(np.fft.rfft(record * taper)) ** 2

    top = int(np.floor(band * count / fclk))
    if top >= power.size or top <= DC_BINS + 2 * half_width:
        raise ValueError(f"a band of {band:g} Hz does not fit a record of {count} samples")
    in_band = power[DC_BINS : top + 1]
    peak = DC_BINS + int(np.argmax(in_band))
    low = max(peak - half_width, DC_BINS)
    high = min(peak + half_width, top)
    signal = power[low : high + 1].sum()
    noise = in_band.sum() - signal
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise)


def sndr_db(bits, fclk=FCLK, band=BAND, half_width=SIGNAL_HALF_WIDTH, window="hann"):
    if bits is None:
        raise ValueError("no bit record")
    record = np.asarray(bits)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the bit record is empty or not one-dimensional")
    if not np.all((record == 1) | (record == -1)):
        raise ValueError("bits must be +1 or -1")
    return tone_sndr_db(record, fclk, band, half_width, window)
