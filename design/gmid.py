"""gm/ID tables of the SG13G2 devices"""

import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", 1.2, 0.6, +1),
    "lv_pmos": ("sg13_lv_pmos", 1.2, 0.6, -1),
    "hv_nmos": ("sg13_hv_nmos", 3.3, 1.0, +1),
    "hv_pmos": ("sg13_hv_pmos", 3.3, 1.0, -1),
}
LENGTHS = {"lv": [0.13e-6, 0.5e-6, 1e-6, 2e-6, 4e-6], "hv": [0.45e-6, 1e-6, 2e-6, 4e-6, 8e-6]}
WIDTH = 10e-6
COLUMNS = ("vgs", "id", "gm", "gds", "cgg")


def deck(kind, length, corner="tt", temp=27):
    name, supply, vds, sign = DEVICES[kind]
    return f"""gm/ID sweep {kind} L={length:g}
.lib {MODELS}/models/cornerMOSlv.lib mos_{corner}
.lib {MODELS}/models/cornerMOShv.lib mos_{corner}
.temp {temp}
.option reltol=1e-5
vd d 0 {sign * vds}
vg g 0 0
vb b 0 0
xm d g 0 b {name} w={WIDTH} l={length}
.control
save all @n.xm.n{name}[gm] @n.xm.n{name}[gds] @n.xm.n{name}[cgg] @n.xm.n{name}[ids]
dc vg 0 {sign * supply} {sign * 0.005}
wrdata table.txt v(g) @n.xm.n{name}[ids] @n.xm.n{name}[gm] @n.xm.n{name}[gds] @n.xm.n{name}[cgg]
.endc
.end
"""


def build(kind, length, corner="tt", temp=27):
    """Sweep one device and write its table; returns the path."""
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"{kind}_{corner}_{temp}_L{length * 1e9:.0f}n.csv"
    if path.exists():
        return path
    work = TABLES / f"run_{kind}_{corner}_{temp}_{length * 1e9:.0f}"
    work.mkdir(exist_ok=True)
    (work / "sweep.sp").write_text(deck(kind, length, corner, temp))
    (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    raw = work / "table.txt"
    if done.returncode or not raw.exists():
        raise RuntimeError(f"gm/ID sweep of {kind} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for line in raw.read_text().split("\n")[1:]:
        words = line.split()
        if len(words) < 10:
            continue
        vgs, ids, gm, gds, cgg = (abs(float(words[i])) for i in (1, 3, 5, 7, 9))
        rows.append((vgs, ids, gm, gds, cgg))
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return path


class Table:
    """One device at one length: lookups by gm/ID, per metre of width."""

    def __init__(self, kind, length, corner="tt", temp=27):
        self.kind, self.length = kind, length
        with build(kind, length, corner, temp).open() as handle:
            rows = [tuple(map(float, row)) for row in list(csv.reader(handle))[1:]]
        rows = [row for row in rows if row[1] > 1e-12]
        self.vgs = [row[0] for row in rows]
        self.id_w = [row[1] / WIDTH for row in rows]
        self.gm_id = [row[2] / row[1] for row in rows]
        self.gm_gds = [row[2] / max(row[3], 1e-18) for row in rows]
        self.cgg_w = [row[4] / WIDTH for row in rows]

    def _at(self, column, gm_id):
        """Interpolate a column at a gm/ID, which falls as vgs rises."""
        points = sorted(zip(self.gm_id, column))
        if not points[0][0] <= gm_id <= points[-1][0]:
            raise ValueError(f"{self.kind} L={self.length:g}: gm/ID {gm_id} outside {points[0][0]:.2f} to {points[-1][0]:.2f}")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= gm_id <= x1:
                return y0 + (y1 - y0) * (gm_id - x0) / (x1 - x0 or 1)
        return points[-1][1]

    def width(self, current, gm_id):
        """Width that carries a current at a gm/ID."""
        return current / self._at(self.id_w, gm_id)

    def vgs_at(self, gm_id):
        return self._at(self.vgs, gm_id)

    def gain_at(self, gm_id):
        return self._at(self.gm_gds, gm_id)

    def gm_id_at(self, current_density):
        """gm/ID of a device run at a current per metre of width."""
        points = sorted(zip(self.id_w, self.gm_id))
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= current_density <= x1:
                return y0 + (y1 - y0) * (current_density - x0) / (x1 - x0 or 1)
        raise ValueError(f"{self.kind}: current density {current_density:g} A/m outside the table")


def um(value):
    """Write a length in microns as the netlists do."""
    text = f"{value * 1e6:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def grid(value, step):
    """Round to a drawing grid, never below one step."""
    return max(step, round(value / step) * step)


def report(block, rows):
    """Print each device's sizes as its netlist line gives them."""
    print(f"sizing {block} from the gm/ID tables", file=sys.stderr)
    for name, sizes in rows:
        print(name, " ".join(f"{key}={value}" for key, value in sizes.items()))
    return 0


def main():
    for kind in DEVICES:
        for length in LENGTHS[kind[:2]]:
            path = build(kind, length)
            print(f"table {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
