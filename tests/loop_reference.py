import math

import numpy as np

DEFAULTS = {
    "vref": 0.8, "fclk": 2.56e6,
    "cs1": 1.5e-12, "ci1": 3.0e-12, "cp1": 0.0,
    "cs2": 80e-15, "ci2": 200e-15, "cp2": 0.0,
    "cu": 50e-15, "c1": 200e-15, "c2": 250e-15, "cps": 0.0,
    "ota1_offset": 0.0, "ota2_offset": 0.0, "sum_offset": 0.0, "cmp_offset": 0.0,
}


def read_params(path):
    values, curves = {}, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if fields[0].endswith("_curve"):
                curves.setdefault(fields[0][: -len("_curve")], []).append((float(fields[1]), float(fields[2])))
            else:
                values[fields[0]] = float(fields[1])
    return values, curves


class Amplifier:
    """OTA input needed for a given output, and the settled output of one transfer."""

    def __init__(self, rows, offset, ugb, slew):
        self.offset = offset
        self.ugb = ugb
        self.slew = slew
        if rows:
            table = np.array(sorted(rows))
            self.vout = table[:, 0]
            self.vin = table[:, 1]
        else:
            self.vout = None

    def _curve(self, y, xs, ys):
        if y < xs[0]:
            return ys[0] + (y - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
        if y > xs[-1]:
            return ys[-1] + (y - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        return float(np.interp(y, xs, ys))

    def needed(self, y):
        if self.vout is None:
            return self.offset
        return self.offset + self._curve(y, self.vout, self.vin)

    def transfer(self, load, network, right_side):
        """y with load * y + network * needed(y) = right_side, by the inverse of the corner table."""
        right_side -= network * self.offset
        if self.vout is None:
            return right_side / load
        corners = load * self.vout + network * self.vin
        return self._curve(right_side, corners, self.vout)

    def settle(self, old, new, beta, time):
        step = new - old
        if self.ugb is None:
            if self.slew is None or abs(step) <= self.slew * time:
                return new
            return old + math.copysign(self.slew * time, step)
        tau = 1 / (2 * math.pi * beta * self.ugb)
        if self.slew is None or abs(step) <= self.slew * tau:
            return new - step * math.exp(-time / tau)
        linear_start = abs(step) / self.slew - tau
        if linear_start < time:
            return new - math.copysign(self.slew * tau, step) * math.exp(-(time - linear_start) / tau)
        return old + math.copysign(self.slew * time, step)


def amplifier(values, curves, name):
    return Amplifier(curves.get(name), values.get(f"{name}_offset", 0.0),
                     values.get(f"{name}_ugb"), values.get(f"{name}_slew"))


def simulate(values, curves, frequency, amplitude, clocks, level=0.0):
    """Decisions v[1..clocks] as +1/-1 from the reset state, without noise."""
    if values.get("noise_white") or values.get("noise_flicker"):
        raise ValueError("the reference loop has no noise source")
    p = dict(DEFAULTS)
    p.update(values)
    p.setdefault("cg", 2.0e-3 * p["ci1"])
    half_period = 0.5 / p["fclk"]
    for key in ("t1", "t2", "ts"):
        p.setdefault(key, half_period)
    first, second, summing = (amplifier(values, curves, name) for name in ("ota1", "ota2", "sum"))

    c1_total = p["ci1"] + p["cp1"] + p["cs1"] + p["cg"]
    c2_total = p["ci2"] + p["cp2"] + p["cs2"]
    cs_total = p["cu"] + p["c1"] + p["c2"]
    omega = 2 * math.pi * frequency / p["fclk"]

    y1 = y2 = w = 0.0
    v = 1.0
    out = np.empty(clocks)
    for k in range(1, clocks + 1):
        u_half = level + amplitude * math.sin(omega * (k - 0.5))
        u_now = level + amplitude * math.sin(omega * k)

        # int1 and int2, both from the states of k-1
        rhs1 = (p["ci1"] * y1 + p["cs1"] * (u_half - v * p["vref"]) - p["cg"] * y2
                + (p["ci1"] + p["cp1"]) * first.needed(y1))
        target1 = first.transfer(p["ci1"], c1_total, rhs1)
        rhs2 = p["ci2"] * y2 + p["cs2"] * y1 + (p["ci2"] + p["cp2"]) * second.needed(y2)
        target2 = second.transfer(p["ci2"], c2_total, rhs2)
        y1_new = first.settle(y1, target1, p["ci1"] / c1_total, p["t1"])
        y2_new = second.settle(y2, target2, p["ci2"] / c2_total, p["t2"])
        y1, y2 = y1_new, y2_new

        # adder and comparator
        rhs_sum = p["cu"] * u_now + p["c1"] * y1 + p["c2"] * y2 + p["cps"] * summing.needed(w)
        target_sum = summing.transfer(cs_total, cs_total + p["cps"], rhs_sum)
        w = summing.settle(w, target_sum, cs_total / (cs_total + p["cps"]), p["ts"])
        v = 1.0 if w > p["cmp_offset"] else -1.0
        out[k - 1] = v
    return out
