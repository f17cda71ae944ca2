"""meas.oplog against logs with a known verdict: converged, fallen back, missing, empty."""
import pytest

from meas import oplog

CONVERGED = """Circuit: * run at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: singular matrix:  check node ibias
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 141
"""

FELL_BACK = CONVERGED + """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_converged_log_counts_its_analyses(tmp_path):
    assert oplog.require_converged(write(tmp_path, CONVERGED)) == 2


def test_fallback_fails(tmp_path):
    with pytest.raises(oplog.OpLogError, match="1 operating point"):
        oplog.require_converged(write(tmp_path, FELL_BACK))


def test_fallbacks_are_counted():
    assert oplog.fallbacks(FELL_BACK + FELL_BACK) == 2
    assert oplog.fallbacks(CONVERGED) == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(oplog.OpLogError, match="cannot read"):
        oplog.require_converged(str(tmp_path / "absent.log"))


def test_log_without_analysis_fails(tmp_path):
    with pytest.raises(oplog.OpLogError, match="no analysis"):
        oplog.require_converged(write(tmp_path, "Note: No compatibility mode selected!\n"))
