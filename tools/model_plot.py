"""Draws conversion gain and noise figure against AUX code and trim error from a model bench run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import receiver  # noqa: E402
from model.blocks import Blocks  # noqa: E402

TRIM_ERROR = np.linspace(-0.4, 0.4, 33)


def sweeps(blocks):
    codes = range(len(blocks.y_code))
    by_code = [receiver.evaluate(blocks, y=blocks.y_code[code]) for code in codes]
    by_error = [receiver.evaluate(blocks, cs_scale=1 + error) for error in TRIM_ERROR]
    return list(codes), by_code, by_error


def draw(axis, x, results, marker):
    gain = axis.plot(x, [r["gain_db"] for r in results], marker, color="C0", label="conversion gain")
    axis.set_ylabel("gain (dB)", color="C0")
    twin = axis.twinx()
    nf = twin.plot(x, [r["nf_db"] for r in results], marker, color="C3", label="NF, static")
    running = twin.plot(x, [r["nf_running_estimate_db"] for r in results], marker.replace("-", "--"),
                        color="C1", label="NF, LO running (estimate)")
    twin.set_ylabel("noise figure (dB)", color="C3")
    axis.grid(True, alpha=0.3)
    return gain + nf + running


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench (holds model_blocks.json)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "model_trim.png"))
    args = parser.parse_args()

    data = json.loads((Path(args.run) / "model_blocks.json").read_text())
    blocks = Blocks.from_json(data)
    codes, by_code, by_error = sweeps(blocks)

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    lines = draw(left, codes, by_code, "o-")
    left.axvline(data["aux_code"], color="0.5", linestyle=":")
    left.set_xlabel("AUX code")
    left.set_title(f"model at {data['corner']}, fused AUX {data['aux_code']}", fontsize=9)
    draw(right, 100 * TRIM_ERROR, by_error, "-")
    right.set_xlabel("g_CS off the trimmed value (%)")
    right.set_title("trim error", fontsize=9)
    fig.legend(lines, [line.get_label() for line in lines], loc="lower center", ncol=3, fontsize=7)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
