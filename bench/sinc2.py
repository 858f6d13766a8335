import os
import sys

WINDOW = 128
CLOCKS = 192


def weights(length=WINDOW):
    return [min(index + 1, length - index) for index in range(length)]


def sinc2_mean(bits, length=WINDOW):
    if len(bits) < length:
        raise ValueError(f"{len(bits)} bits, fewer than the {length} the window needs")
    taps = weights(length)
    tail = bits[-length:]
    if any(bit not in (-1, 1) for bit in tail):
        raise ValueError("bits must be +1 or -1")
    return sum(tap * bit for tap, bit in zip(taps, tail)) / sum(taps)


def read_bits(path, clocks=CLOCKS):
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
            dout, vdd = float(fields[1]), float(fields[3])
            if not 1.0 < vdd < 2.5:
                raise ValueError(f"{path}:{number}: supply {vdd} V is not a running supply")
            if dout > 0.9 * vdd:
                bits.append(1)
            elif dout < 0.1 * vdd:
                bits.append(-1)
            else:
                raise ValueError(f"{path}:{number}: dout {dout} V is at neither rail")
    if len(bits) != clocks:
        raise ValueError(f"{path}: {len(bits)} clocks, expected {clocks}")
    return bits


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ["SIGNOFF_DC_LEVEL"])
    bits = read_bits(os.path.join(folder, "bits.txt"))
    mean = sinc2_mean(bits)
    print(f"mean = {mean:.6f}")
    print(f"error_pct = {abs(mean - level) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"sinc2: {error}", file=sys.stderr)
        sys.exit(1)
