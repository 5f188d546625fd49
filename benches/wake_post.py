"""Wake-up time: bias currents and IF common mode within 1% of final, and READY."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

RELEASE_S = 1e-6
FINAL_WINDOW_S = (5.5e-6, 6e-6)


def figures(path, supply):
    time, i_test, if_cm, v_rfin, gate_n, gate_p, ready = measure.read_columns(path, 6)
    # reference copy, CG current (through R_B), IF common mode and both CS gate biases
    settle = max(measure.settling_time(time, signal, RELEASE_S, FINAL_WINDOW_S)
                 for signal in (i_test, v_rfin, if_cm, gate_n, gate_p))
    t_ready = measure.rising_crossing(time, ready, supply / 2, RELEASE_S) - RELEASE_S
    return {
        "t_settle_us": settle * 1e6,
        "t_ready_us": t_ready * 1e6,
        "t_wake_us": max(settle, t_ready) * 1e6,
        "ready_margin_us": (t_ready - settle) * 1e6,
    }


def main(folder):
    # the READY threshold follows the corner's supply, so it must be given
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(Path(folder) / "wake.dat", supply).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
