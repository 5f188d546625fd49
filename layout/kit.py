# The kit's device PCells as gdstk cells, for the layout scripts in this folder
import os
import sys
import tempfile
from functools import cache
from pathlib import Path

import gdstk
import klayout.db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def rect(cell, layer, x1, x2, y1, y2):
    cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                             layer=layer[0], datatype=layer[1]))


@cache
def pcell(kind, **params):
    """One SG13_dev PCell; w and l in um, other parameters as given."""
    # gdstk reads no layout from memory, so the PCell goes through a scratch GDS
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    values = {key: f"{value:g}u" if key in ("w", "l") else str(value) for key, value in params.items()}
    layout.create_cell(kind, "SG13_dev", values)
    options = klayout.db.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path, options)
        (cell,) = gdstk.read_gds(path).top_level()
    cell.name = "_".join([kind] + [f"{key}{value:g}" for key, value in params.items()]).replace(".", "p")
    return cell


def write(top, path):
    """top and every cell below it into one GDS file."""
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
