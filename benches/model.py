"""model: block runs at the corner feed model/, and the receiver's own transient checks its gain.

    python3 benches/model.py            the model bench: block runs, the model, and the
                                        receiver transient for gain_error_db
    python3 benches/model.py --blocks   the model_blocks bench: block runs and the model alone

Both print iip3_dbm, nf_aux_benefit_db, lo_phase_imbalance_db and the figures behind them,
and leave the block parameters in model_blocks.json in the run folder for tools/model_plot.py.
The model_blocks bench takes a few minutes a corner, so the fault that must move a model
figure reruns it and not the receiver transient.
"""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The package `model` is imported ahead of the bench modules, which put benches/ first
# on the path, where this script has the same name.
sys.path.insert(0, str(ROOT))
from model import receiver, switching  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from tools import measure, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import conv_post  # noqa: E402
import model_blocks  # noqa: E402
import trimmed  # noqa: E402
from trim import procedure  # noqa: E402

DECK = ROOT / "benches" / "model_rx.sp"
PARAMETERS = "model_blocks.json"


def to_blocks(parameters, temp_c):
    """The model's inputs: each switch's conductance at the DC offset that its node's current sets,
    found by model_blocks before the transconductor's small-signal runs."""
    gate = parameters["lo_grid"]
    y = parameters["y"]
    table = {}
    for side in ("cg", "cs"):
        offset = parameters[f"offset_{side}"]
        table[f"g_switch_{side}"] = switching.conductance_along(
            gate, offset, parameters["switch_gate"], parameters["switch_drain"], parameters[f"switch_i_{side}"])
        table[f"c_switch_{side}"] = switching.over_period(gate, parameters["switch_c_gate"],
                                                          parameters[f"switch_c_{side}"])
    return Blocks(
        f_lo=1 / parameters["lo_period"], f_if=model_blocks.IF_HZ, temp_c=temp_c,
        y=y, y_code=parameters["y_code"],
        c_wire=parameters["c_wire"], r_on_cg=parameters["r_on_cg"], r_on_cs=parameters["r_on_cs"],
        g_switch_cg=table["g_switch_cg"], g_switch_cs=table["g_switch_cs"],
        c_switch_cg=table["c_switch_cg"], c_switch_cs=table["c_switch_cs"],
        offset_cg=parameters["offset_cg"], offset_cs=parameters["offset_cs"],
        offset_static_cg=parameters["offset_static_cg"], offset_static_cs=parameters["offset_static_cs"],
        r_static_cg=parameters["r_static_cg"], r_static_cs=parameters["r_static_cs"],
        r_running_cg=parameters["r_running_cg"], r_running_cs=parameters["r_running_cs"],
        r_l=parameters["r_l"], c_l=parameters["c_l"], noise=parameters["noise"],
        cs_poly=parameters["cs_poly"], cg_poly=parameters["cg_poly"])


def transistor_gain(header, netlist, folder, codes):
    """Gain of the whole receiver at the fused codes, read as conv_post reads the conv bench."""
    values = spice.run(trimmed.trimmed_deck(DECK.read_text(), header, netlist, codes), folder, "model_rx")
    model_blocks.need(values, ["rx_done", "rx_if_cm_mv", "rx_xcg_offset_mv", "rx_xcs_offset_mv"],
                      "receiver transient")
    deck = Path(folder) / "model_rx.sp"
    figures = conv_post.figures(Path(folder) / "model_rx.dat", conv_post.deck_window(deck),
                                conv_post.deck_rf_hz(deck, model_blocks.IF_HZ), model_blocks.IF_HZ)
    return dict(figures, **{name: values[name] for name in ("rx_if_cm_mv", "rx_xcg_offset_mv", "rx_xcs_offset_mv")})


def gain_error_db(model_db, transistor_db):
    """A magnitude: signoff fails a figure that meets a lone max only by being negative."""
    return abs(model_db - transistor_db)


def finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} = {value}")
    return figures


def model_figures(blocks, parameters):
    """The model and its own figures, from the block runs alone."""
    model = receiver.evaluate(blocks)
    sweep = (parameters["switch_gate"], parameters["switch_drain"])
    imbalance = max(switching.phase_imbalance_db(parameters["lo_phase_grids"], parameters[f"offset_{side}"],
                                                 *sweep, parameters[f"switch_i_{side}"])
                    for side in ("cg", "cs"))
    return model, finite({
        "iip3_dbm": model["iip3_dbm"],
        "nf_aux_benefit_db": receiver.nf_aux_benefit_db(blocks),
        "lo_phase_imbalance_db": imbalance,
        "model_gain_db": model["gain_db"],
        "model_leading_gain_db": model["leading_gain_db"],
        "model_s11_lo_db": model["s11_lo_db"],
        "model_nf_db": model["nf_db"],
        "model_nf_running_estimate_db": model["nf_running_estimate_db"],
        "model_xcg_swing": model["xcg_swing"],
        "model_xcs_swing": model["xcs_swing"],
        "g_cg_ms": abs(blocks.y[1][0]) * 1e3,
        "g_cs_ms": abs(blocks.y[2][0]) * 1e3,
        "g_cs_cancel_ms": model["g_cs_cancel"] * 1e3,
        "r_on_cg_ohm": blocks.r_on_cg,
        "r_on_cs_ohm": blocks.r_on_cs,
        "xcg_offset_mv": blocks.offset_cg * 1e3,
        "xcs_offset_mv": blocks.offset_cs * 1e3,
        "xcg_static_offset_mv": blocks.offset_static_cg * 1e3,
        "xcs_static_offset_mv": blocks.offset_static_cs * 1e3,
        "r_static_cg_ohm": blocks.r_static_cg,
        "r_static_cs_ohm": blocks.r_static_cs,
        "r_running_cg_ohm": blocks.r_running_cg,
        "r_running_cs_ohm": blocks.r_running_cs,
        "model_if_cm_mv": parameters["if_cm"] * 1e3,
    })


def main(argv):
    if argv not in ([], ["--blocks"]):
        raise ValueError(f"usage: model.py [--blocks], not {' '.join(argv)}")
    header, netlist, folder = procedure.load_context()
    folder = Path(folder)
    temp = procedure.header_value(header, r"^\.temp\s+(\S+)\s*$")
    codes = procedure.production_codes(header, netlist, folder)

    top = (ROOT / "spice" / "umara_rx.spice").read_text()
    parameters = model_blocks.run_blocks(header, netlist, top, folder, codes)
    blocks = to_blocks(parameters, temp)
    saved = dict(blocks.to_json(), aux_code=codes["aux_code"], trim_code=codes["trim_code"],
                 corner=os.environ.get("SIGNOFF_CORNER", "tt"))
    (folder / PARAMETERS).write_text(json.dumps(saved, indent=1) + "\n")
    model, figures = model_figures(blocks, parameters)
    if not argv:
        rx = transistor_gain(header, netlist, folder, codes)
        figures = dict(finite({
            "gain_error_db": gain_error_db(model["gain_db"], rx["gain_db"]),
            "transistor_gain_db": rx["gain_db"],
            "transistor_s11_lo_db": rx["s11_lo_db"],
            "transistor_if_cm_mv": rx["rx_if_cm_mv"],
            "transistor_xcg_offset_mv": rx["rx_xcg_offset_mv"],
            "transistor_xcs_offset_mv": rx["rx_xcs_offset_mv"],
        }), **figures)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in model["static"].items():
        print(f"model_f_{name} = {value:.4f}")
    print(f"aux_code = {codes['aux_code']}")
    print(f"trim_code = {codes['trim_code']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, measure.MeasureError, switching.ModelError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
