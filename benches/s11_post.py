"""Worst S11 over the band from the s11 deck's sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

BAND_HZ = (0.5e9, 2.5e9)


def main(folder):
    frequency, s11 = measure.read_columns(Path(folder) / "s11.dat", 1)
    print(f"s11_max_db = {measure.worst_in_band(frequency, s11, *BAND_HZ):.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
