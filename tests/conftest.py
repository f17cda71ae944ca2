"""Shared fixtures: run a small ngspice deck from tests/cases/ in a temporary folder."""
import pathlib
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def run_deck(name, cwd, subst=None):
    """Run tests/cases/<name> with ngspice -b in cwd (optionally with text replaced).

    subst: list of (old, new) string replacements, each of which must occur (a planted
    error in a copy of the deck). Returns cwd. Fails the test on an ngspice error.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file and noise tests need it")
    text = (CASES / name).read_text()
    for old, new in subst or []:
        assert old in text, f"{name}: planted change {old!r} does not apply"
        text = text.replace(old, new)
    deck = pathlib.Path(cwd) / name
    deck.write_text(text)
    res = subprocess.run([exe, "-b", name], cwd=cwd, capture_output=True, text=True,
                         timeout=60)
    log = res.stdout + res.stderr
    if res.returncode != 0 or "Error" in log:
        pytest.fail(f"ngspice failed on {name}:\n{log[-2000:]}")
    return pathlib.Path(cwd)


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Folder holding rc_bin.raw and rc_ascii.raw (tests/cases/rc_raw.cir)."""
    return run_deck("rc_raw.cir", tmp_path_factory.mktemp("rc_raw"))


@pytest.fixture(scope="session")
def rc_noise(tmp_path_factory):
    """Folder holding rc_noise.raw (tests/cases/rc_noise.cir, 85 C, 1 kOhm, 1 pF)."""
    return run_deck("rc_noise.cir", tmp_path_factory.mktemp("rc_noise"))
