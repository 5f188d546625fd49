import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("seq_flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

TIMING = (CASES / "seq_flow_timing.log").read_text()
DRC = (CASES / "seq_flow_route_drc.rpt").read_text()
ROUTE = (CASES / "seq_flow_route.log").read_text()


def with_slacks(setup, hold):
    return TIMING.replace("max 30.5595", f"max {setup}").replace("min 0.2883", f"min {hold}")


# timing
def test_slacks_read():
    assert run.read_slacks(TIMING) == (30.5595, 0.2883)
    assert run.worst_slack(TIMING) == 0.2883


def test_worst_of_setup_and_hold_in_both_orders():
    assert run.worst_slack(with_slacks("-0.4100", "0.1200")) == -0.41
    assert run.worst_slack(with_slacks("0.1200", "-0.4100")) == -0.41
    assert run.worst_slack(with_slacks("2.5000", "0.0500")) == 0.05
    assert run.worst_slack(with_slacks("0.0500", "2.5000")) == 0.05


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack min 0.2883\n", ""),
    TIMING.replace("worst slack max 30.5595\n", ""),
    TIMING + "worst slack min 0.1000\n",
    with_slacks("INF", "0.2883"),
    with_slacks("30.5595", "nan"),
    with_slacks("30.5595", "0.28x3"),
    TIMING.replace(" time 1ns\n", ""),
    TIMING.replace(" time 1ns", " time 1ps"),
])
def test_timing_missing_or_garbled(text):
    with pytest.raises(run.ReportError):
        run.worst_slack(text)


# routing
def test_route_violations_counted():
    assert run.count_route_violations(DRC, ROUTE) == 2


def test_clean_route():
    log = ROUTE.replace("= 2.", "= 0.").replace("with 2 violations", "with 0 violations")
    assert run.count_route_violations("", log) == 0


@pytest.mark.parametrize("drc, log", [
    (DRC, ROUTE.replace("= 2.", "= 3.")),
    ("", ROUTE),
    (DRC, ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    (DRC, "[INFO DRT-0198] Complete detail routing.\n"),
    (DRC, ""),
])
def test_route_missing_or_inconsistent(drc, log):
    with pytest.raises(run.ReportError):
        run.count_route_violations(drc, log)
