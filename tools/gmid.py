"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps.

For each length we sweep |VGS| at |VDS| = 0.6 V on a 10 um device and keep,
per point: current density, gm/ID, fT = gm / (2 pi Cgg), Vth, gds/ID and the
channel-noise factor gamma = S_id / (4 k T gm), where S_id comes from a
one-device .noise run with the drain held at AC ground.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
WIDTH_UM = 10.0
VDS = 0.6
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0]
VGS_STEPS = [round(0.20 + 0.025 * k, 3) for k in range(33)]
NOISE_HZ = 100e6
COLUMNS = ["l_um", "vgs_v", "id_per_w_ua_um", "gm_id", "ft_ghz", "vth_v", "gds_id", "gamma"]


def sweep_deck(device, length_um, corner):
    sign = 1 if device.endswith("nmos") else -1
    steps = " ".join(f"{sign * v:.3f}" for v in VGS_STEPS)
    inst = f"n.xm1.n{device}"
    return f"""gm/ID sweep {device} L={length_um}u
{spice.header(corner)}
XM1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=2
Vd d dm dc {sign * VDS}
Vsense dm 0 dc 0
Hsense isense 0 Vsense 1
Vg g 0 dc 0 ac 1
.control
set num_threads=1
foreach vgs {steps}
  alter Vg dc = $vgs
  op
  let ids = abs(@{inst}[ids])
  let gm = abs(@{inst}[gm])
  let cgg = abs(@{inst}[cgg])
  let vth = abs(@{inst}[vth])
  let gds = abs(@{inst}[gds])
  set opline = "$&ids $&gm $&cgg $&vth $&gds"
  noise v(isense) Vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}
  let sid = onoise_spectrum^2
  echo "point $vgs $opline $&sid"
  destroy all
end
.endc
.end
"""


def parse_points(text):
    points = []
    for line in text.splitlines():
        if line.startswith("point "):
            fields = [float(x) for x in line.split()[1:]]
            if len(fields) != 7:
                raise spice.SimError(f"garbled sweep line: {line!r}")
            points.append(fields)
    return points


def table_rows(points, length_um, temp_c):
    kelvin = temp_c + 273.15
    rows = []
    for vgs, ids, gm, cgg, vth, gds, sid in points:
        if ids <= 0 or gm <= 0 or cgg <= 0:
            raise spice.SimError(f"non-physical point at VGS {vgs}: ids={ids} gm={gm} cgg={cgg}")
        rows.append({
            "l_um": length_um,
            "vgs_v": abs(vgs),
            "id_per_w_ua_um": ids / WIDTH_UM * 1e6,
            "gm_id": gm / ids,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "vth_v": vth,
            "gds_id": gds / ids,
            "gamma": sid / (4 * BOLTZMANN * kelvin * gm),
        })
    return rows


def build(device, corner, out):
    temp = spice.corners()[corner]["temp"]
    rows = []
    for length in LENGTHS_UM:
        folder = out / "runs" / f"{device}_{corner}_{length}"
        spice.run(sweep_deck(device, length, corner), folder, "sweep")
        text = (folder / "sweep.log").read_text()
        points = parse_points(text)
        if len(points) != len(VGS_STEPS):
            raise spice.SimError(f"{device} L={length} at {corner}: {len(points)} of {len(VGS_STEPS)} points")
        rows += table_rows(points, length, temp)
    path = out / f"{device}_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{row[k]:.5g}" for k in COLUMNS})
    return path


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "gmid"))
    parser.add_argument("--corners", nargs="*", default=None)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners or list(spice.corners()):
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            print(build(device, corner, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
