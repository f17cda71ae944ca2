import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from holds import HoldError, check_start  # noqa: E402


class Tran:
    def __init__(self, **start):
        self.scale = np.array([0.0, 1e-9])
        self.v = {f"v(xth.{k})": np.array([v, v]) for k, v in start.items()}

    def __getitem__(self, name):
        return self.v[name]


def test_track_start_passes():
    check_start(Tran(ph1e=3.3, ph2=0.0, xp=2.33, xn=2.33), 3.3)


def test_hold_state_fails():
    # the state that source stepping found (design review P1; ss_hot with the REQ delay)
    with pytest.raises(HoldError):
        check_start(Tran(ph1e=0.0, ph2=3.0, xp=0.82, xn=0.82), 3.0)


def test_x_off_its_track_voltage_fails():
    with pytest.raises(HoldError):
        check_start(Tran(ph1e=3.3, ph2=0.0, xp=0.16, xn=0.16), 3.3)
