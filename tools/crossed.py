"""Short block benches at crossings of process, passives, supply and temperature that the locked corners leave out."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import spice  # noqa: E402

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "umara.toml"
OUT = ROOT / "build" / "crossed"

# The machine is shared, so at most three ngspice runs go at once, each on one thread.
WORKERS = 3


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    def where(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res/cap {self.passives}"


CROSSINGS = [
    # slow and fast at the other supply and temperature
    Crossing("ss_cold_1v32", "ss", 1.32, -40, "wcs"),
    Crossing("ss_hot_1v32", "ss", 1.32, 105, "wcs"),
    Crossing("ff_hot_1v08", "ff", 1.08, 105, "bcs"),
    Crossing("ff_cold_1v32", "ff", 1.32, -40, "bcs"),
    Crossing("ff_cold_1v08", "ff", 1.08, -40, "bcs"),

    # passives against transistors
    Crossing("ss_bcs_hot", "ss", 1.08, 105, "bcs"),
    Crossing("ss_bcs_cold", "ss", 1.08, -40, "bcs"),
    Crossing("ff_wcs_hot", "ff", 1.32, 105, "wcs"),

    # skewed transistors, for the N/P balance of the CS stage
    Crossing("sf_cold", "sf", 1.08, -40, "typ"),
    Crossing("sf_hot", "sf", 1.08, 105, "typ"),
    Crossing("fs_cold", "fs", 1.08, -40, "typ"),
    Crossing("fs_hot", "fs", 1.08, 105, "typ"),
]

SIGNOFF_BENCHES = ["startup", "iref", "cmfb", "s11"]
BLOCK_DECKS = {"lobuf": ("benches/blocks/lobuf.sp", ["umara_lobuf", "umara_quad"])}

# figures in the tables, per bench
SHOWN = {
    "startup": ["t_start_us", "t_start_en_us", "t_start_ramp_us", "itest_final_a_ua"],
    "iref": ["trim_code", "itest_ua", "error_pct", "step_pct"],
    "cmfb": ["phase_margin_deg", "phase_margin_high_deg", "phase_margin_low_deg", "ota_sat_margin_mv",
             "vdd_minus_vl_mv"],
    "s11": ["s11_max_db", "vds_cg_mv", "trim_code", "aux_code"],
    "lobuf": ["duty_pct", "on_time_ps", "overlap_ps", "rise_ps", "fall_ps", "power_mw", "ipd_ua"],
}


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def locked_corner(crossing):
    """The locked corner with the crossing's process and passives, which --at can move, or None."""
    wanted = (crossing.process, crossing.passives, crossing.passives, crossing.passives)
    for name, corner in spice.corners().items():
        if tuple(corner.get(part, "typ") for part in ("process", "res", "cap", "hbt")) == wanted:
            return name
    return None


def rows():
    """Rows of both files that bind every corner with a bench run here."""
    found = []
    for path in (spice.LIMITS, CONFIG):
        for row in load(path).get("spec", []):
            bench = row.get("figure", "").partition(".")[0]
            if bench in SHOWN and not any(row.get(key) for key in ("stretch", "samples", "corners", "at")):
                found.append(row)
    return found


def parse_signoff(text, benches, silent="signoff sim printed no summary for this bench"):
    """Figures per bench from the summary lines of `signoff sim`, or the fault it printed."""
    results = {}
    for line in text.splitlines():
        label, colon, summary = line.partition(": ")
        bench = label.split(" ", 1)[0]
        if not colon or bench not in benches or " " not in label or bench in results:
            continue
        figures = {}
        for part in summary.split(", "):
            match = re.fullmatch(r"(\w+)=(\S+)", part)
            if not match:
                figures = summary
                break
            value = match.group(2)
            figures[match.group(1)] = float(value) if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value) else math.nan
        results[bench] = figures
    for bench in benches:
        results.setdefault(bench, silent)
    return results


def judge(crossing, bench, figures, limits):
    """Missed rows of one bench run, as lines."""
    missed = []
    for row in limits:
        source, _, name = row["figure"].partition(".")
        if source != bench:
            continue
        value = figures.get(name, math.nan)
        unit = row.get("unit", "")
        if math.isnan(value):
            missed.append(f"{row['figure']} was not printed (row {row['name']}) at {crossing.name}")
        elif "min" in row and value < row["min"]:
            missed.append(f"{row['figure']} = {value:.4g} {unit}, at least {row['min']} (row {row['name']}) at {crossing.name}")
        elif "max" in row and value > row["max"]:
            missed.append(f"{row['figure']} = {value:.4g} {unit}, at most {row['max']} (row {row['name']}) at {crossing.name}")
    return missed


def header(crossing, options):
    return spice.crossing_header(crossing.name, crossing.process, crossing.vdd, crossing.temp,
                                 crossing.passives, crossing.passives, crossing.passives, options=options)


def cells(names):
    return "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in names)


def run_deck(crossing, deck, names, folder, options):
    title, body = (ROOT / deck).read_text().split("\n", 1)
    text = f"{title}\n{header(crossing, options)}{cells(names)}\n{body}"
    return spice.run(text, folder, Path(deck).stem)


def run_command(crossing, bench, folder, options):
    """A command bench as signoff runs it, with our header and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing, options))
    (folder / "cells.spice").write_text(cells(bench["cell"]))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": crossing.name,
        "SIGNOFF_PROCESS": crossing.process,
        "SIGNOFF_VDD": f"{crossing.vdd:g}",
        "SIGNOFF_TEMP": f"{crossing.temp:g}",
    })
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise spice.SimError(last)
    return spice.figures(done.stdout)


def guarded(run, *arguments):
    try:
        return run(*arguments)
    except (spice.SimError, OSError) as error:
        return str(error)


def signoff_job(crossing, corner, options):
    """The signoff benches from a locked corner moved with --at, then the block decks."""
    folder = OUT / crossing.name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *SIGNOFF_BENCHES, "--corner", corner,
               "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff-sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    said = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
    results = parse_signoff(done.stdout, SIGNOFF_BENCHES, f"signoff sim printed no summary ({said})")
    for name, (deck, names) in BLOCK_DECKS.items():
        results[name] = guarded(run_deck, crossing, deck, names, folder / name, options)
    return crossing, results


def own_job(crossing, name, options, benches):
    folder = OUT / crossing.name / name
    if name in BLOCK_DECKS:
        deck, names = BLOCK_DECKS[name]
        return crossing, {name: guarded(run_deck, crossing, deck, names, folder, options)}
    bench = benches[name]
    if "deck" in bench:
        return crossing, {name: guarded(run_deck, crossing, bench["deck"], spice.CELLS, folder, options)}
    return crossing, {name: guarded(run_command, crossing, bench, folder, options)}


def table(bench, results):
    columns = SHOWN[bench]
    lines = ["| Crossing | Where | " + " | ".join(columns) + " |", "|---" * (len(columns) + 2) + "|"]
    for crossing in CROSSINGS:
        figures = results[crossing.name][bench]
        if isinstance(figures, str):
            cells_text = ["run failed"] + [""] * (len(columns) - 1)
        else:
            cells_text = [f"{figures[c]:.4g}" if c in figures else "none" for c in columns]
        lines.append(f"| {crossing.name} | {crossing.where()} | " + " | ".join(cells_text) + " |")
    return "\n".join(lines)


def main():
    config = load(CONFIG)
    options = config.get("spice", {}).get("options", "reltol=1e-4")
    benches = {bench["name"]: bench for bench in config["bench"]}
    OUT.mkdir(parents=True, exist_ok=True)

    # jobs: one signoff sim per reachable crossing, one run per bench elsewhere
    jobs = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for crossing in CROSSINGS:
            corner = locked_corner(crossing)
            if corner:
                jobs.append(pool.submit(signoff_job, crossing, corner, options))
                continue
            shutil.rmtree(OUT / crossing.name, ignore_errors=True)
            for name in [*SIGNOFF_BENCHES, *BLOCK_DECKS]:
                jobs.append(pool.submit(own_job, crossing, name, options, benches))
        results = {crossing.name: {} for crossing in CROSSINGS}
        for job in jobs:
            crossing, found = job.result()
            results[crossing.name].update(found)

    # figures, missed rows and failed runs
    limits = rows()
    missed, failed = [], []
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "vdd", "temp", "passives", "bench", "figure", "value"])
        for crossing in CROSSINGS:
            for bench in SHOWN:
                figures = results[crossing.name][bench]
                if isinstance(figures, str):
                    failed.append(f"{bench} at {crossing.name}: {figures}")
                    continue
                lacking = [name for name in SHOWN[bench] if name not in figures]
                if lacking:
                    failed.append(f"{bench} at {crossing.name}: no {', '.join(lacking)}")
                missed += judge(crossing, bench, figures, limits)
                for name, value in figures.items():
                    writer.writerow([crossing.name, crossing.process, crossing.vdd, crossing.temp,
                                     crossing.passives, bench, name, f"{value:.6g}"])

    text = "\n\n".join(f"## {bench}\n\n{table(bench, results)}" for bench in SHOWN)
    text += "\n\n## Missed\n\n" + "\n".join(f"- {line}" for line in missed or ["none"])
    text += "\n\n## Failed runs\n\n" + "\n".join(f"- {line}" for line in failed or ["none"]) + "\n"
    (OUT / "tables.md").write_text(text)
    print(text)
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
