"""Bench starts' reading of an ngspice log: which way to the operating point converged (benches/starts.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import starts  # noqa: E402  (benches/starts.py)

DIRECT = """Circuit: * receiver thresholds
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(vmid) = 3.500000e-01
"""
GMIN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
v(vmid) = 3.5e-01
"""
SOURCE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""
TRAN_OP = SOURCE.replace("Note: Source stepping completed", "Warning: source stepping failed") + \
    "Transient op started\nTransient op finished successfully\n"
FAILED = SOURCE.replace("Note: Source stepping completed", "Warning: source stepping failed") + \
    "Transient op started\nError: Transient op failed, timestep too small\n"


@pytest.mark.parametrize("log, want", [(DIRECT, (0, ())), (GMIN, (1, (1,))), (SOURCE, (2, (1, 2))),
                                       (TRAN_OP, (3, (1, 2, 3))), (FAILED, (0, (1, 2, 3)))])
def test_op_method_known(log, want):
    assert starts.op_method(log) == want


def test_op_method_strongest_of_several_analyses():
    # A deck of several analyses (an op, then DC sweeps): one needed source stepping, one gmin stepping.
    assert starts.op_method(GMIN + DIRECT + SOURCE)[0] == 2
    assert starts.op_method(SOURCE + GMIN)[0] == 2


def test_op_method_refuses_what_is_not_a_log():
    with pytest.raises(ValueError):
        starts.op_method(None)
    with pytest.raises(ValueError):
        starts.op_method(b"Note: Source stepping completed")


def test_attempt_counts_a_failure_and_a_missing_log(tmp_path):
    said = []
    s = starts.Starts(None, said.append)
    log = tmp_path / "one.log"
    log.write_text(GMIN)

    def fails():
        raise RuntimeError("ngspice failed on one.sp")
    assert s.attempt("one", fails, [log]) is None
    assert s.attempt("two", lambda: 5, [tmp_path / "absent.log"]) is None
    assert s.attempt("three", lambda: 7, [log]) == 7
    ok = {r["name"]: r["ok"] for r in s.results}
    assert ok == {"one": False, "two": False, "three": True}  # a run with no log to read is no pass
    assert "op_one_converged = 0" in said and "op_three_converged = 1" in said and "op_three_method = 1" in said
    assert s.summary() == ["one", "two"] and "ops_failed = 2" in said
