import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def localparam(path, name):
    found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", (ROOT / path).read_text())
    assert len(found) == 1, f"{path}: {len(found)} definitions of {name}"
    return int(found[0])


def test_counts_agree():
    wake = localparam("rtl/saplow_ctrl.sv", "WAKE_PERIODS")
    mode = localparam("rtl/saplow_ctrl.sv", "MODE_PERIODS")
    assert localparam("tb/saplow_ctrl_tb.sv", "WAKE_PERIODS") == wake
    assert localparam("tb/saplow_ctrl_tb.sv", "MODE_PERIODS") == mode
    rows = tomllib.loads((ROOT / "signoff/saplow.toml").read_text())["spec"]
    wake_row = [row for row in rows if row["figure"] == "startup.pd_wake_periods"]
    assert len(wake_row) == 1 and wake_row[0]["max"] == wake
    plusarg = re.search(r"\+T_WAKE_NS=([\d.]+)", (ROOT / "tb/run_logic.sh").read_text())
    assert plusarg and (wake - 1) * 25 < float(plusarg.group(1)) <= wake * 25
