"""Bias trim search: TRIM_BIAS code nearest 25 uA at ITEST (1.2 V, 27 C), then the error at the row's supply."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import procedure  # noqa: E402
from tools import measure, spice  # noqa: E402

TARGET_UA = procedure.TARGET_UA
SEARCH_VDD = procedure.TRIM_VDD_V
SEARCH_TEMP = procedure.TRIM_TEMP_C
CODES = procedure.TRIM_CODES


def step_percent(currents_by_code, code):
    """Larger current step from code to an existing neighbour, in percent of the current at code."""
    here = currents_by_code[code]
    if here <= 0:
        raise ValueError(f"code {code} carries no current")
    steps = [abs(currents_by_code[n] - here) for n in (code - 1, code + 1) if n in currents_by_code]
    if not steps:
        raise ValueError("no neighbouring code")
    return 100.0 * max(steps) / here


def deck(header, netlist, vdd, temp):
    """One run: every code at the search point, then every code at the row's supply and temperature."""
    lines = [
        "* iref trim search",
        f".include {header}",
        f".include {netlist}",
        f"VDD vdd 0 {SEARCH_VDD}",
        f"VEN en 0 {SEARCH_VDD}",
        "VT0 t0 0 0",
        "VT1 t1 0 0",
        "VT2 t2 0 0",
        "VT3 t3 0 0",
        "VIT itest 0 0.6",
        "XB en t0 t1 t2 t3 ibcg ibcsn ibcsp ibcm itest vdd 0 umara_bias",
        "XLG ibcg ibcg 0 0 sg13_lv_nmos w=4u l=0.5u",
        "XLS ibcsn ibcsn 0 0 sg13_lv_nmos w=4u l=0.5u",
        "XLM ibcm ibcm 0 0 sg13_lv_nmos w=4u l=0.5u",
        "XLP ibcsp ibcsp vdd vdd sg13_lv_pmos w=8u l=0.5u",
        ".control",
        "set num_threads=1",
    ]

    # search point, then the row's point
    for label, supply, temperature in (("search", SEARCH_VDD, SEARCH_TEMP), ("row", vdd, temp)):
        lines.append(f"option temp={temperature}")
        lines.append(f"alter VDD dc = {supply}")
        lines.append(f"alter VEN dc = {supply}")
        for code in CODES:
            for bit, level in enumerate(procedure.bits(code, 4)):
                lines.append(f"alter VT{bit} dc = {level * supply}")
            lines.append("op")
            lines.append(f'echo "{label}_{code} = $&i(VIT)"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(values, label):
    found = {}
    for code in CODES:
        key = f"{label}_{code}"
        if key not in values:
            raise KeyError(f"missing {key}")
        found[code] = values[key] * 1e6
    return found


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        print("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        text = Path(header).read_text()
        vdd = float(os.environ.get("SIGNOFF_VDD") or procedure.header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)\s*$"))
        temp = float(os.environ.get("SIGNOFF_TEMP") or procedure.header_value(text, r"^\.temp\s+(\S+)\s*$"))
    except (OSError, ValueError, spice.SimError) as error:
        print(f"iref failed: {error}", file=sys.stderr)
        return 2

    try:
        values = spice.run(deck(Path(header).resolve(), Path(netlist).resolve(), vdd, temp),
                           folder, "iref")
        search = currents(values, "search")
        row = currents(values, "row")
        code = measure.nearest_code(search, TARGET_UA)
        procedure.check_bias(search, code)
        step = step_percent(search, code)
    except (spice.SimError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"iref failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"itest_search_ua = {search[code]:.4f}")
    print(f"itest_ua = {row[code]:.4f}")
    print(f"error_pct = {procedure.error_percent(row[code], TARGET_UA):.4f}")
    print(f"step_pct = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
