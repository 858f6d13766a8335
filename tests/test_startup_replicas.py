import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# replica in bench/startup.sp -> the ota1 device it copies
COPIES = {"xreplica_vcn": "xbcn", "xreplica_vbn": "xbbn", "xreplica_vcp": "xbcp",
          "xreplica_vbp": "xbpd", "xreplica_tail": "xtail"}


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and "=" in line:
            sizes = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words if "=" not in word and word.startswith("sky130_"))
            found[words[0].lower()] = (model, {key: float(value) for key, value in sizes.items()})
    return found


def test_replicas_keep_the_sizes_of_the_ota1_bias_devices():
    ota1 = devices(ROOT / "circuit/ota1.spice")
    startup = devices(ROOT / "bench/startup.sp")
    for replica, original in COPIES.items():
        assert startup[replica] == ota1[original], replica


def test_every_replica_is_checked():
    names = re.findall(r"(?m)^(xreplica_\w+)", (ROOT / "bench/startup.sp").read_text())
    assert sorted(names) == sorted(COPIES)
