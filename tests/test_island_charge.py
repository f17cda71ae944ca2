"""The track_noise bench's read-out of the sampled charge (benches/track_noise.sp).

A passive two-half sampler (tests/cases/island_charge.cir) whose answer is known from
equipartition: the charge frozen on an island that a switch ties to ground has
<Q^2> = kT*C, C the island's capacitance (Cs + Cp), so the ratio the bench prints,
<(dQ_diff/Cs)^2>/(2kT/Cs), is (Cs + Cp)/Cs = 1.3 here.
"""
import pytest

from conftest import run_deck
from meas import noise, raw

TEMP_C, CS, CP, CQ = 27.0, 1e-12, 0.3e-12, 1e-12


def ratio(folder):
    p = raw.find(folder / "island_charge.raw", "noise spectral")
    v2 = noise.integrate(p.scale, p["onoise_spectrum"] ** 2 * (CQ / CS) ** 2)
    return v2 / (2 * noise.ktc(TEMP_C, CS))


def test_sampled_charge_is_equipartition(tmp_path):
    assert ratio(run_deck("island_charge.cir", tmp_path)) == pytest.approx((CS + CP) / CS, rel=0.02)


def test_flipped_half_is_caught(tmp_path):
    """Summing the halves instead of subtracting them lets the common-mode source in."""
    d = run_deck("island_charge.cir", tmp_path, [("Fqn q 0 Vamn 1", "Fqn 0 q Vamn 1")])
    assert abs(ratio(d) / ((CS + CP) / CS) - 1) > 0.1


def test_doubled_cp_is_seen(tmp_path):
    """The read-out follows the island's capacitance: Cp = 0.6 pF gives 1.6, not 1.3."""
    d = run_deck("island_charge.cir", tmp_path, [("Cpp xp 0 0.3p", "Cpp xp 0 0.6p"),
                                                 ("Cpn xn 0 0.3p", "Cpn xn 0 0.6p")])
    assert ratio(d) == pytest.approx(1.6, rel=0.02)
