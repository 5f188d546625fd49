import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_nf_value_reads_its_line(tmp_path):
    (tmp_path / "command.log").write_text("aux_code = 4\nnf_db = 4.382\nnf_mixer_estimate_db = 0.266\n")
    assert plots.nf_value(tmp_path) == 4.382


def test_nf_value_missing_or_doubled(tmp_path):
    with pytest.raises(plots.measure.MeasureError):
        plots.nf_value(tmp_path)
    (tmp_path / "command.log").write_text("nf_db = 4.1\nnf_db = 4.2\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.nf_value(tmp_path)
    (tmp_path / "command.log").write_text("nf_mixer_estimate_db = 0.3\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.nf_value(tmp_path)
