"""Gain and S11 with the LO running from conv_fast: RF 2.45 GHz, IF 50 MHz, window 40 to 80 ns."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import conv_post  # noqa: E402

RF_HZ = 2.45e9
IF_HZ = 50e6
WINDOW_S = (40e-9, 80e-9)


def figures(path):
    return conv_post.figures(path, WINDOW_S, rf_hz=RF_HZ, if_hz=IF_HZ)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    for name, value in figures(folder / "conv_fast.dat").items():
        print(f"{name} = {value:.4f}")
