"""meas.loop: phase margin of an analytic two-pole loop, and Tian's probe on ngspice
networks with known return ratios (tests/cases/tian_se.cir, tian_fd.cir)."""
import numpy as np
import pytest
from scipy.optimize import brentq

from meas import loop, raw
from meas.loop import LoopError
from conftest import run_deck

F = np.logspace(2, 11, 1801)  # 200 points a decade


def two_pole(a0, f1, f2, f=F):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_exact(a0, f1, f2):
    """|T(f_u)| = 1 solved exactly; PM = 180 - atan(f_u/f1) - atan(f_u/f2)."""
    g = lambda lf: np.log(abs(two_pole(a0, f1, f2, np.array([np.exp(lf)]))[0]))
    fu = np.exp(brentq(g, np.log(f1), np.log(1e13)))
    pm = 180 - np.degrees(np.arctan(fu / f1) + np.arctan(fu / f2))
    return pm, fu


@pytest.mark.parametrize("a0,f1,f2", [(1000, 1e4, 1e7), (1e4, 1e3, 2e8), (30, 1e6, 5e7)])
def test_two_pole(a0, f1, f2):
    pm, fu = loop.phase_margin(F, two_pole(a0, f1, f2))
    pm_x, fu_x = two_pole_exact(a0, f1, f2)
    assert pm == pytest.approx(pm_x, abs=0.1)
    assert fu == pytest.approx(fu_x, rel=0.005)


def test_factor_two_moves_pm():
    """A gain wrong by 2 (in the bench or the code) moves PM beyond the 0.1 deg tolerance."""
    pm, _ = loop.phase_margin(F, two_pole(1000, 1e4, 1e7))
    pm2, _ = loop.phase_margin(F, two_pole(2000, 1e4, 1e7))
    assert abs(pm2 - pm) > 5


def test_flipped_sign_rejected():
    with pytest.raises(LoopError, match="flipped sign"):
        loop.phase_margin(F, -two_pole(1000, 1e4, 1e7))


def test_swapped_frequency_order_rejected():
    with pytest.raises(ValueError, match="rise"):
        loop.phase_margin(F[::-1], two_pole(1000, 1e4, 1e7)[::-1])


def test_no_crossing_rejected():
    with pytest.raises(LoopError, match="never falls through 1"):
        loop.phase_margin(F[:200], two_pole(1000, 1e4, 1e7, F[:200]))
    with pytest.raises(LoopError, match="no loop gain"):
        loop.phase_margin(F, two_pole(0.5, 1e4, 1e7))


def test_real_T_rejected():
    with pytest.raises(ValueError, match="complex"):
        loop.phase_margin(F, np.abs(two_pole(1000, 1e4, 1e7)))


def _three_crossings(ph1, ph2):
    """|T|: 10 -> 0.5 -> 2 -> 0.1, falling through 1 twice; arg T flat near each
    downward crossing (ph1 deg at the first, ph2 at the second)."""
    f = np.logspace(3, 9, 601)
    lf = np.log10(f)
    mag = np.interp(lf, [3, 5, 6, 7, 9], np.log10([10, 0.5, 0.5, 2, 0.1]))
    ph = np.interp(lf, [3, 3.5, 4, 6.6, 7, 9], [0, ph1, ph1, ph1, ph2, ph2])
    return f, 10 ** mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("ph1,ph2,want", [(-150, -100, 30), (-100, -150, 30)])
def test_worst_of_two_crossings_both_orders(ph1, ph2, want):
    f, T = _three_crossings(ph1, ph2)
    pm, fu = loop.phase_margin(f, T)
    assert pm == pytest.approx(want, abs=1e-6)
    # |T| = 1 at 10^(3 + 2 log 10 / log 20) Hz first, and at 10^(7 + 2 log 2 / log 20) Hz
    first = 10 ** (3 + 2 * np.log10(10) / np.log10(20))
    second = 10 ** (7 + 2 * np.log10(2) / np.log10(20))
    assert fu == pytest.approx(first if ph1 < ph2 else second, rel=1e-3)


# ---- Tian's probe ------------------------------------------------------------------

GM, RB, CB, RM, CM, RF, CA, RX = 10e-3, 10e3, 0.2e-12, 100e3, 1e-12, 1e3, 0.5e-12, 20e3


def t_known(f, rx=None):
    """Return ratio of the network of tests/cases/tian_se.cir (rx: the dm half of tian_fd)."""
    s = 2j * np.pi * f
    zm = 1 / (1 / RM + s * CM + (2 / rx if rx else 0))
    zab = 1 / (1 / RB + s * (CB + CA))
    z2 = RF + zab
    return GM * (1 / (1 / zm + 1 / z2)) * zab / z2


@pytest.fixture(scope="module")
def tian_se(tmp_path_factory):
    d = run_deck("tian_se.cir", tmp_path_factory.mktemp("tian_se"))
    return raw.read(d / "tian_se.raw")


def test_tian_single_loop(tian_se):
    v_run, i_run = tian_se
    assert v_run.name == i_run.name == "AC Analysis"
    f = v_run.scale
    T = loop.tian(v_run["v(a)"], i_run["i(vtian)"])
    assert np.max(np.abs(T / t_known(f) - 1)) < 1e-6
    pm, fu = loop.phase_margin(f, T)
    pm_x, fu_x = loop.phase_margin(f, t_known(f))
    assert pm == pytest.approx(pm_x, abs=0.01) and fu == pytest.approx(fu_x, rel=1e-4)


def test_voltage_injection_alone_is_wrong_here(tian_se):
    """Why two runs: T_v = -V(A)/V(B) misses T by the loading at the cut."""
    v_run, _ = tian_se
    tv = -v_run["v(a)"] / v_run["v(b)"]
    assert abs(tv[0] / t_known(v_run.scale[:1])[0] - 1) > 0.05


def test_tian_planted_errors(tian_se, tmp_path):
    """Factor 2 in an injection, a swapped probe and swapped runs each move T or PM
    beyond tolerance, or are rejected."""
    v_run, i_run = tian_se
    f = v_run.scale
    good = loop.tian(v_run["v(a)"], i_run["i(vtian)"])
    pm_good, _ = loop.phase_margin(f, good)
    # factor of 2: the voltage run at AC 2 instead of 1
    d = run_deck("tian_se.cir", tmp_path, [("Vtian b a dc 0 ac 1", "Vtian b a dc 0 ac 2")])
    v2, i2 = raw.read(d / "tian_se.raw")
    t2 = loop.tian(v2["v(a)"], i2["i(vtian)"])
    assert np.max(np.abs(t2 / good - 1)) > 0.1
    # swapped edge: the probe turned round (Vtian a b): rejected as a flipped sign
    # or its PM off by more than 1 deg
    sub = [("Vtian b a dc 0 ac 1", "Vtian a b dc 0 ac 1")]
    d = run_deck("tian_se.cir", tmp_path, sub)
    vs, is_ = raw.read(d / "tian_se.raw")
    ts = loop.tian(vs["v(a)"], is_["i(vtian)"])
    try:
        pm_s, _ = loop.phase_margin(f, ts)
        assert abs(pm_s - pm_good) > 1
    except LoopError:
        pass
    # flipped sign of the probe current (i(Vtian) read the other way round), or of V(A):
    # rejected as positive feedback
    for tf in (loop.tian(v_run["v(a)"], -i_run["i(vtian)"]),
               loop.tian(-v_run["v(a)"], i_run["i(vtian)"])):
        with pytest.raises(LoopError, match="flipped sign"):
            loop.phase_margin(f, tf)
    # the runs' roles swapped (current taken from the V run): PM off by > 1 deg
    pm_w, _ = loop.phase_margin(f, loop.tian(v_run["v(a)"], v_run["i(vtian)"]))
    assert abs(pm_w - pm_good) > 1
    # V(B) read for V(A) (the probe's edges swapped in the post): rejected
    with pytest.raises(LoopError, match="flipped sign"):
        loop.phase_margin(f, loop.tian(v_run["v(b)"], i_run["i(vtian)"]))


@pytest.fixture(scope="module")
def tian_fd(tmp_path_factory):
    d = run_deck("tian_fd.cir", tmp_path_factory.mktemp("tian_fd"))
    return raw.read(d / "tian_fd.raw")


def test_tian_fully_differential(tian_fd):
    dv, di, cv, ci = tian_fd
    f = dv.scale
    td = loop.tian_pair(dv["v(ap)"], dv["v(an)"], di["i(vtianp)"], di["i(vtiann)"], "dm")
    tc = loop.tian_pair(cv["v(ap)"], cv["v(an)"], ci["i(vtianp)"], ci["i(vtiann)"], "cm")
    assert np.max(np.abs(td / t_known(f, RX) - 1)) < 1e-6
    assert np.max(np.abs(tc / t_known(f) - 1)) < 1e-6
    # the two loops differ by more than the tolerance, in both orders of comparison
    assert abs(td[0] / tc[0] - 1) > 0.05 and abs(tc[0] / td[0] - 1) > 0.05
    # the wrong mode for a run is caught: the dm runs read as cm give nonsense
    wrong = loop.tian_pair(dv["v(ap)"], dv["v(an)"], di["i(vtianp)"], di["i(vtiann)"], "cm")
    assert np.max(np.abs(wrong / t_known(f, RX) - 1)) > 0.1
    with pytest.raises(ValueError, match="mode"):
        loop.tian_pair(dv["v(ap)"], dv["v(an)"], di["i(vtianp)"], di["i(vtiann)"], "diff")


def test_tian_algebra_random_networks():
    """T = (T_v T_i - 1)/(T_v + T_i + 2) (Middlebrook) = (Y12 - Y21)/(Y11 + Y22 + 2 Y21)
    for random 2x2 admittances, solved here by hand for the probe's two runs."""
    rng = np.random.default_rng(7)
    for _ in range(50):
        a, b, c, d = rng.normal(size=4) + 1j * rng.normal(size=4)
        S = a + b + c + d
        va = -(b + d) / S                 # run V: V(B) = V(A) + 1
        ipr = (a + b) / S - 1             # run I: V(A) = V(B) = 1/S
        vb = va + 1
        tv, ti = -va / vb, (a + b) / (c + d)
        want = (tv * ti - 1) / (tv + ti + 2)
        got = loop.tian(np.array([va]), np.array([ipr]))[0]
        assert got == pytest.approx(want, rel=1e-9)
        assert got == pytest.approx((b - c) / (a + d + 2 * c), rel=1e-9)
