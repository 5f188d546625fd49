"""Minutes of each bench per corner in a signoff run, for the README's CPU table.

    python3 tools/bench_minutes.py [build/signoff/umara]

signoff keeps each run of a bench in spec/BENCH/CORNER (mismatch samples in CORNER_sample_N,
supply and temperature points in further suffixes), and each planted fault's reruns in
faults/NAME/run/spec/BENCH/CORNER. Every run is single-threaded (ngspice with
num_threads=1, one simulation after another), so the span from the first file a run wrote to
the last is its time on one core, as long as signoff ran no more runs at a time than there were
cores. The table gives, for each bench and corner, the minutes of the run at the corner itself
and of all its runs there (samples and points included), and the sum over the bench.
"""

import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class RunError(ValueError):
    pass


def span_minutes(folder):
    """Minutes from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunError(f"{folder}: {len(times)} files, too few to time a run")
    return (max(times) - min(times)) / 60


def corner_of(name):
    """The corner a run folder belongs to: tt, tt_sample_3 and tt_vdd1.08 are all tt."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise RunError(f"run folder {name!r} names no corner")


def bench_minutes(spec_folder):
    """bench -> corner -> {"corner": minutes of the run at the corner, "all": of every run there, "runs": count}."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RunError(f"no run folder {spec_folder}")
    table = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        rows = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            minutes = span_minutes(run)
            row = rows.setdefault(corner, {"corner": None, "all": 0.0, "runs": 0})
            row["all"] += minutes
            row["runs"] += 1
            if run.name == corner:
                row["corner"] = minutes
        if not rows:
            raise RunError(f"{bench}: no runs")
        table[bench.name] = rows
    if not table:
        raise RunError(f"{spec_folder}: no benches")
    return table


def fault_minutes(run_folder):
    """'fault NAME, BENCH' -> corner -> minutes, for every fault that reran a bench."""
    table = {}
    faults = Path(run_folder) / "faults"
    if not faults.is_dir():
        return table
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        if not spec.is_dir():
            continue
        for bench, rows in bench_minutes(spec).items():
            table[f"fault {fault.name}, {bench}"] = rows
    return table


def markdown(table, total_label="all benches"):
    lines = ["| Bench | " + " | ".join(CORNERS) + " | All runs |",
             "|---|" + "---|" * (len(CORNERS) + 1)]
    total = 0.0
    for bench, rows in table.items():
        cells = []
        for corner in CORNERS:
            row = rows.get(corner)
            if row is None:
                cells.append("")
            elif row["runs"] == 1 and row["corner"] is not None:
                cells.append(f"{row['corner']:.1f}")
            else:
                at_corner = "" if row["corner"] is None else f"{row['corner']:.1f}; "
                cells.append(f"{at_corner}{row['all']:.1f} in {row['runs']} runs")
        bench_total = sum(row["all"] for row in rows.values())
        total += bench_total
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {bench_total:.1f} |")
    lines.append(f"| {total_label} | " + " | ".join("" for _ in CORNERS) + f" | {total:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/umara")
    try:
        print(markdown(bench_minutes(run / "spec")), end="")
        faults = fault_minutes(run)
        if faults:
            print()
            print(markdown(faults, "all faults"), end="")
    except (OSError, RunError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
