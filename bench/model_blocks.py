import math
import os
import re
import subprocess
from pathlib import Path

import noise_estimate

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.56e6

# half a clock less the non-overlap gap and the advance of the top-plate switches
SETTLE_TIME = PERIOD / 2 - 5e-9

# bias cell ports: ib_ota1 ib_ota2 ib_sum ib_cmp, unused mirror outputs to vdd through vidle
OTAS = {
    "ota1": {"bias": "ib idle idle 0", "span": "2m"},
    "ota2": {"bias": "idle ib idle 0", "span": "8m"},
    "sum": {"bias": "idle idle ib 0", "span": "8m", "cell": "ota_sum"},
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BlockError(Exception):
    pass


def header_text():
    """The corner's models, options, temperature and supply, as the sign-off tool wrote them."""
    path = Path(os.environ["SIGNOFF_HEADER"])
    if not path.is_file():
        raise BlockError(f"{path}: no header file")
    return path.read_text()


def run_deck(name, body, header, netlist, work):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(f"{name} for the model\n{header}.include {netlist}\n{body}\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise BlockError(f"{name}: {line.strip()} (see {folder / 'run.log'})")
    return folder, log


def figures(log, names, source):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{source}: no figure for {', '.join(missing)}")
    return values


def subckt(netlist, name):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and fields[:1] == [".ends"]:
            return lines
        if inside:
            lines.append(line)
    raise BlockError(f"{netlist}: no subcircuit {name}")


def capacitors(lines):
    """Every capacitor as (a, b, value) or (a, b, (w, l)) for a MIM, still to be measured."""
    parts = []
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0][0] in "cC" and len(fields) >= 4:
            parts.append((fields[1], fields[2], spice_number(fields[3])))
        elif fields[0][0] in "xX" and MIM in fields:
            size = dict(field.split("=") for field in fields if "=" in field)
            parts.append((fields[1], fields[2], (float(size["w"]), float(size["l"]))))
    return parts


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise BlockError(f"capacitor value {text} not understood")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def mim_values(sizes, header, netlist, work):
    """Each MIM size measured at the corner, so that area and edge terms both count."""
    sizes = sorted(sizes)
    body = []
    for index, (w, l) in enumerate(sizes):
        body.append(f"x{index} a{index} 0 {MIM} w={w} l={l}")
        body.append(f"v{index} a{index} 0 dc 0 ac 1")
    body.append(".control\nac lin 1 1meg 1meg")
    for index in range(len(sizes)):
        body.append(f"let c{index} = -imag(i(v{index}))/(2*pi*1e6)")
        body.append(f'echo "c{index} = $&c{index}"')
    body.append(".endc")
    _, log = run_deck("capacitors", "\n".join(body), header, netlist, work)
    names = [f"c{index}" for index in range(len(sizes))]
    values = figures(log, names, "capacitors")
    return {size: values[name] for size, name in zip(sizes, names)}


def pair_table(parts, values):
    table = {}
    for a, b, value in parts:
        if isinstance(value, tuple):
            value = values[value]
        key = frozenset((a, b))
        table[key] = table.get(key, 0.0) + value
    return table


def between(table, a, b):
    return table.get(frozenset((a, b)), 0.0)


def around(table, node, excluded):
    """Capacitance from a node to all others but the excluded, with its partner counted twice."""
    total = 0.0
    for key, value in table.items():
        if node in key and len(key) == 2:
            other = next(iter(key - {node}))
            if other in excluded:
                continue
            total += 2 * value if other == partner(node) else value
    return total


def partner(node):
    if node.endswith("p"):
        return node[:-1] + "n"
    if node.endswith("n"):
        return node[:-1] + "p"
    return None


def series(a, b):
    return a * b / (a + b)


def loop_capacitors(header, netlist, work):
    int1 = capacitors(subckt(netlist, "int1"))
    int2 = capacitors(subckt(netlist, "int2"))
    adder = capacitors(subckt(netlist, "adder"))
    sizes = {value for _, _, value in int1 + int2 + adder if isinstance(value, tuple)}
    values = mim_values(sizes, header, netlist, work)
    one, two, add = pair_table(int1, values), pair_table(int2, values), pair_table(adder, values)

    def mean(table, first, second):
        return (between(table, first + "p", second + "p") + between(table, first + "n", second + "n")) / 2

    caps = {
        "cs1": mean(one, "t", "b"),
        "ci1": mean(one, "sum", "y1"),
        "cg": (series(between(one, "gtp", "gmp"), between(one, "gmp", "gbp"))
               + series(between(one, "gtn", "gmn"), between(one, "gmn", "gbn"))) / 2,
        "cs2": mean(two, "t", "b"),
        "ci2": mean(two, "sum", "y2"),
        "cu": mean(add, "t", "bu"),
        "c1": mean(add, "t", "b1"),
        "c2": mean(add, "t", "b2"),
        "ch": mean(add, "ht", "w"),
    }

    # summing-node wiring: everything on the summing node and the top plate that joins it,
    # the ota's own nodes excepted, because its deck measures its input capacitance
    def wiring(table, integrating):
        own = {other for key in table for other in key if other.startswith("xota_")}
        sides = []
        for side in "pn":
            node, top = "sum" + side, "t" + side
            sides.append(around(table, node, {integrating + side, top} | own)
                         + around(table, top, {"b" + side, node} | own))
        return sum(sides) / 2

    caps["wire1"] = wiring(one, "y1")
    caps["wire2"] = wiring(two, "y2")
    caps["wires"] = sum(around(add, "sum" + side, {"t" + side, "ht" + side}) for side in "pn") / 2
    caps["out1"] = sum(around(one, "y1" + side, {"sum" + side} | {o for k in one for o in k if o.startswith("xota_")})
                       for side in "pn") / 2
    caps["out2"] = sum(around(two, "y2" + side, {"sum" + side}) for side in "pn") / 2
    caps["outs"] = sum(around(add, "w" + side, {"ht" + side, "bu" + side, "b1" + side, "b2" + side}) for side in "pn") / 2
    for name, value in caps.items():
        if not (math.isfinite(value) and value >= 0):
            raise BlockError(f"capacitor {name} = {value}")
    for name in ("cs1", "ci1", "cg", "cs2", "ci2", "cu", "c1", "c2", "ch"):
        if caps[name] <= 0:
            raise BlockError(f"capacitor {name} not found in the netlist")
    return caps


def ota(name, load, header, netlist, work):
    """One OTA on its own bias cell; its load is series * (shunt + cin) / (series + shunt + cin) + extra."""
    setting = OTAS[name]
    cell = setting.get("cell", name)
    folder = Path(work) / cell
    template = (ROOT / "bench" / "model_ota.cir").read_text().split("\n", 1)[1]
    body = (template.replace("@OTA@", cell).replace("@BIAS@", setting["bias"])
            .replace("@SPAN@", setting["span"]).replace("@WORK@", str(folder)))
    for key, value in zip(("@SERIES@", "@SHUNT@", "@EXTRA@"), load):
        body = body.replace(key, f"{value:.6e}")
    body = body.rsplit(".end", 1)[0]
    folder, log = run_deck(cell, body, header, netlist, work)
    values = figures(log, ["points", "offset_v", "vo_op_v", "cm_op_mv", "ugb_hz", "cin_f", "load_f", "slew_vps"],
                     cell)
    if abs(values["cm_op_mv"]) > 20:
        raise BlockError(f"{cell}: output common mode {values['cm_op_mv']} mV off vcm")
    curve = read_curve(folder / f"{cell}_curve.txt", values["offset_v"])
    return values, curve


def read_curve(path, offset):
    """Static transfer as (vout, vin - offset), sorted by vout, one point for each vout."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise BlockError(f"{path}:{number}: expected 4 columns")
        points.append((float(fields[3]), float(fields[1]) - offset))
    if len(points) < 100:
        raise BlockError(f"{path}: {len(points)} points")
    points.sort()
    curve = [points[0]]
    for vout, vin in points[1:]:
        if vout > curve[-1][0] and vin > curve[-1][1]:
            curve.append((vout, vin))
    return curve


def half_gain_range(curve):
    """Output range a side about balance over which the incremental gain stays at least half."""
    gains = []
    for (v1, i1), (v2, i2) in zip(curve, curve[1:]):
        gains.append(((v1 + v2) / 2, (v2 - v1) / (i2 - i1)))
    centre = min(range(len(gains)), key=lambda index: abs(gains[index][0]))
    g0 = gains[centre][1]
    top = centre
    while top + 1 < len(gains) and gains[top + 1][1] >= g0 / 2:
        top += 1
    bottom = centre
    while bottom > 0 and gains[bottom - 1][1] >= g0 / 2:
        bottom -= 1
    return g0, gains[top][0] / 2, -gains[bottom][0] / 2


def noise(header, netlist, work):
    body = (ROOT / "bench" / "noise.sp").read_text().split("\n", 1)[1].rsplit(".end", 1)[0]
    folder, log = run_deck("noise", body, header, netlist, work)

    # .noise takes the held static point, which must sit on vcm; the clocked common mode before
    # the hold is only recorded, because it moves 20 to 30 mV off vcm at the fast corners
    values = figures(log, list(noise_estimate.NAMES) + ["ota1_static_cm_mv", "ota1_out_cm_mv"], "noise")
    if not abs(values["ota1_static_cm_mv"]) <= noise_estimate.COMMON_MODE_MV:
        raise BlockError(f"noise: static output common mode {values['ota1_static_cm_mv']} mV off vcm")
    for name in noise_estimate.NAMES:
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise BlockError(f"noise: {name} = {values[name]}")
    frequencies, spectrum = noise_estimate.read_spectrum(folder / "input_noise.txt")
    flicker = noise_estimate.flicker_v2(frequencies, spectrum, values["white_v2hz"])
    temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not temp:
        raise BlockError("header has no .temp")
    factor, terms, total = noise_estimate.estimate(float(temp.group(1)) + 273.15, values["white_v2hz"],
                                                   values["gm_s"], flicker)

    # the servos pin the common mode even where the held point has left ota1 without gain, and
    # that shows as a noise factor far from the 4 to 6 of the settled circuit
    if not 0 < factor < 20:
        raise BlockError(f"noise: noise factor {factor:.3g} at the held point, so ota1 does not amplify there")
    return math.sqrt(terms["ktc"] + terms["thermal"]), math.sqrt(terms["flicker"]), total, values["ota1_out_cm_mv"]


def characterise(work, netlist=None, with_noise=True):
    """Every block parameter of the model at this corner, and the figures worth recording."""
    header = header_text()
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    caps = loop_capacitors(header, netlist, work)
    params = {"vref": 0.8, "fclk": 1 / PERIOD, "t1": SETTLE_TIME, "t2": SETTLE_TIME, "ts": SETTLE_TIME}
    params.update({name: caps[name] for name in ("cs1", "ci1", "cg", "cs2", "ci2", "cu", "c1", "c2")})
    record, curves = {}, {}

    # each load is the feedback capacitor in series with what its summing node carries, the ota's
    # own input capacitance included, plus the next stage's sampling capacitor and the wiring
    cst = caps["cu"] + caps["c1"] + caps["c2"]
    loads = {
        "ota1": (caps["ci1"], caps["cs1"] + caps["wire1"] + caps["cg"], caps["c1"] + caps["out1"]),
        "ota2": (caps["ci2"], caps["cs2"] + caps["wire2"], caps["c2"] + caps["out2"]),
        "sum": (cst, caps["wires"], caps["ch"] + caps["outs"]),
    }
    wires = {"ota1": "wire1", "ota2": "wire2", "sum": "wires"}
    parasitics = {"ota1": "cp1", "ota2": "cp2", "sum": "cps"}

    for name in OTAS:
        values, curve = ota(name, loads[name], header, netlist, work)
        curves[name] = curve
        params[parasitics[name]] = caps[wires[name]] + values["cin_f"]
        params[f"{name}_ugb"] = values["ugb_hz"]
        params[f"{name}_slew"] = values["slew_vps"]
        params[f"{name}_offset"] = values["offset_v"]
        g0, up, down = half_gain_range(curve)
        record[f"{name}_gain_db"] = 20 * math.log10(g0)
        record[f"{name}_ugb_mhz"] = values["ugb_hz"] / 1e6
        record[f"{name}_slew_vus"] = values["slew_vps"] / 1e6
        record[f"{name}_offset_uv"] = values["offset_v"] * 1e6
        record[f"{name}_range_mv"] = 1000 * min(up, down)
        record[f"{name}_load_ff"] = values["load_f"] * 1e15

    if with_noise:
        white, flicker, total, clocked_cm = noise(header, netlist, work)
        params["noise_white"] = white
        params["noise_flicker"] = flicker
        record["noise_uvrms"] = total * 1e6
        record["noise_clocked_cm_mv"] = clocked_cm
    record["a1"] = caps["cs1"] / caps["ci1"]
    record["a2"] = caps["cs2"] / caps["ci2"]
    record["g"] = caps["cg"] / caps["ci1"]
    record["b1"] = caps["c1"] / caps["cu"]
    record["b2"] = caps["c2"] / caps["cu"]
    return params, curves, record


def write_params(path, params, curves, seed=1):
    lines = [f"{name} {value:.9e}" for name, value in params.items()]
    lines.append(f"seed {seed}")
    for name, curve in curves.items():
        lines += [f"{name}_curve {vout:.9e} {vin:.9e}" for vout, vin in curve]
    Path(path).write_text("\n".join(lines) + "\n")
