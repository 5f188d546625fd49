"""Wake-up time: bias currents and IF common mode within 1% of final, and READY."""

import os
import sys
from pathlib import Path

import numpy as np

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


def servo_figures(path, t_ready):
    """The CS halves and the servo's SRV - VMID at READY against their final values."""
    time, i_csn, i_csp, srv_vmid = measure.read_columns(path, 3)
    at_ready = RELEASE_S + t_ready
    final = (time >= FINAL_WINDOW_S[0]) & (time <= FINAL_WINDOW_S[1])
    values = {}
    for name, signal in (("csn", i_csn), ("csp", i_csp)):
        end = float(np.mean(signal[final]))
        ready = float(np.interp(at_ready, time, signal))
        values[f"i_{name}_ready_ma"] = ready * 1e3
        values[f"i_{name}_final_ma"] = end * 1e3
        values[f"i_{name}_ready_error_pct"] = 100 * (ready - end) / end
    values["cs_half_ready_error_pct"] = max(abs(values["i_csn_ready_error_pct"]),
                                            abs(values["i_csp_ready_error_pct"]))
    values["srv_vmid_ready_mv"] = float(np.interp(at_ready, time, srv_vmid)) * 1e3
    values["srv_vmid_final_mv"] = float(np.mean(srv_vmid[final])) * 1e3
    return values


def main(folder):
    # the READY threshold follows the corner's supply, so it must be given
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    values = figures(Path(folder) / "wake.dat", supply)
    values.update(servo_figures(Path(folder) / "wake_servo.dat", values["t_ready_us"] * 1e-6))
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
