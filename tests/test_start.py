"""meas.start: the state a whole-circuit transient starts from."""
import numpy as np
import pytest

from meas.start import StartError, check_start

VDD, TCLK, T_REF = 3.3, 25e-9, 60e-9
T = np.linspace(0, 100e-9, 10001)
TRACK = (T % TCLK) < 12e-9


def record(ph1_0=VDD, ph2_0=0.0, x_0=2.325, core_0=-0.983e-3, ota_0=-1.388e-3):
    """A clocked run as the settle bench gives it at tt, with its first point replaced."""
    ph1 = np.where(TRACK, VDD, 0.0)
    ph2 = np.where(TRACK, 0.0, VDD)
    x_cm = np.full_like(T, 2.352)
    core = np.full_like(T, -0.975e-3)
    ota = np.full_like(T, -1.385e-3)
    for wave_, first in ((ph1, ph1_0), (ph2, ph2_0), (x_cm, x_0), (core, core_0), (ota, ota_0)):
        wave_[0] = first
    return ph1, ph2, x_cm, {"i_core": core, "i_ota": ota}


def test_right_start_passes():
    ph1, ph2, x_cm, currents = record()
    found = check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)
    assert found["x_cm"] == pytest.approx(2.325 - 2.352)
    assert found["i_core"] == pytest.approx(-0.983e-3 + 0.975e-3)


def test_hold_state_fails():
    """The state of the design review's P1: ph2 high with CLK high, X at 0.16 V, no tail current."""
    ph1, ph2, x_cm, currents = record(ph1_0=0.0, ph2_0=VDD, x_0=0.16, core_0=-2e-9, ota_0=-0.186e-3)
    with pytest.raises(StartError, match="not in track at the operating point"):
        check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)


@pytest.mark.parametrize("x_0", [0.16, 2.352 - 0.11, 2.352 + 0.11])
def test_x_off_fails(x_0):
    ph1, ph2, x_cm, currents = record(x_0=x_0)
    with pytest.raises(StartError, match="X's common mode"):
        check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)


@pytest.mark.parametrize("name, scale", [("i_core", 0.5), ("i_core", 2.0), ("i_ota", 0.85), ("i_ota", 1.15)])
def test_current_off_fails(name, scale):
    ph1, ph2, x_cm, currents = record()
    currents[name][0] = currents[name][-1] * scale
    with pytest.raises(StartError, match=name):
        check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)


def test_small_current_floor():
    """A current of a few uA may move by up to the 20 uA floor."""
    ph1, ph2, x_cm, currents = record()
    currents["i_clk"] = np.full_like(T, -5e-6)
    currents["i_clk"][0] = -20e-6
    check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)
    currents["i_clk"][0] = -30e-6
    with pytest.raises(StartError, match="i_clk"):
        check_start(T, VDD, ph1, ph2, x_cm, currents, T_REF)


def test_reference_in_hold_or_outside_fails():
    ph1, ph2, x_cm, currents = record()
    with pytest.raises(StartError, match="not in track at the reference"):
        check_start(T, VDD, ph1, ph2, x_cm, currents, 70e-9)
    with pytest.raises(StartError, match="outside the record"):
        check_start(T, VDD, ph1, ph2, x_cm, currents, 200e-9)


def test_garbled_input_fails():
    ph1, ph2, x_cm, currents = record()
    with pytest.raises(ValueError):
        check_start(T, VDD, ph1[:-5], ph2, x_cm, currents, T_REF)
    with pytest.raises(ValueError):
        check_start(T, VDD, ph1, ph2, x_cm, {"i_core": np.zeros(3)}, T_REF)
