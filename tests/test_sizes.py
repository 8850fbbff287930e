"""Each netlist's device sizes against its sizing script"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil|cap_cmim)$", re.I)
SIZE_KEYS = ("w", "l", "ng", "b", "m")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SCRIPTS = sorted((ROOT / "design").glob("size_*.py"))


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a size: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def sizes(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in SIZE_KEYS and value:
            found[key.lower()] = number(value)
    return found


def netlist_devices(path):
    """{SUBCKT/instance: sizes} of the kit devices in a netlist, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, subckt = {}, ""
    for line in text.split("\n"):
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0][0].lower() == "x":
            model = next((w for w in reversed(words) if "=" not in w), "")
            if DEVICE.match(model):
                devices[f"{subckt}/{words[0]}"] = sizes(words)
    return devices


def script_devices(script):
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, f"{script.name} failed:\n{done.stderr[-2000:]}"
    found = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0][0].lower() == "x" and any("=" in w for w in words[1:]):
            found[words[0]] = sizes(words[1:])
    assert found, f"{script.name} printed no sizes"
    return found


def block_of(script):
    return ROOT / "analog" / f"{script.stem.removeprefix('size_')}.spice"


@pytest.mark.parametrize("script", SCRIPTS, ids=[s.stem for s in SCRIPTS])
def test_netlist_matches_script(script):
    netlist = block_of(script)
    assert netlist.exists(), f"{script.name} has no netlist {netlist.name}"
    devices = netlist_devices(netlist)
    printed = script_devices(script)
    print(f"{script.name}: {len(printed)} sized devices against {len(devices)} in {netlist.name}")
    unique = {}
    for key in devices:
        unique.setdefault(key.split("/")[1], []).append(key)
    for name, wanted in printed.items():
        keys = [name] if "/" in name else unique.get(name, [])
        assert len(keys) == 1 and keys[0] in devices, f"{name} from {script.name} is not one device of {netlist.name}"
        have = devices[keys[0]]
        for key, value in wanted.items():
            assert key in have, f"{name}: the netlist gives no {key}"
            assert have[key] == pytest.approx(value, rel=0.01), f"{name}: {key} is {have[key]:g} in the netlist, {value:g} from the script"
    named = {key.split("/")[1] for key in devices} | set(devices)
    missing = [key for key in devices if key not in printed and key.split("/")[1] not in printed]
    assert not missing, f"{script.name} prints no size for {', '.join(missing)}"
    assert named


def test_number_reads_spice_suffixes():
    assert number("4u") == pytest.approx(4e-6)
    assert number("0.33p") == pytest.approx(0.33e-12)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        number("wide")


def test_netlist_parser_finds_devices(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt blk a b\nxm1 a b a a sg13_hv_pmos w=4u l=4u ng=2 ; unit\n"
                    "xr1 a b a rppd w=1u\n+ l=20u b=0\nxc1 a b cap_cmim w=10u l=10u\nx2 a b other\n.ends\n")
    found = netlist_devices(path)
    wanted = {"blk/xm1": {"w": 4e-6, "l": 4e-6, "ng": 2}, "blk/xr1": {"w": 1e-6, "l": 20e-6, "b": 0},
              "blk/xc1": {"w": 10e-6, "l": 10e-6}}
    assert sorted(found) == sorted(wanted)
    for name, values in wanted.items():
        assert found[name] == pytest.approx(values)
