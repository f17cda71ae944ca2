"""meas.raw: every raw-file form ngspice writes, and every fault named clearly."""
import numpy as np
import pytest

from meas import raw
from meas.raw import RawError

TAU = 1e-9  # R*C of tests/cases/rc_raw.cir


def h_rc(f):
    return 1.0 / (1.0 + 2j * np.pi * f * TAU)


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_ascii.raw"])
def test_three_plots_in_one_file(rc_raw, fname):
    plots = raw.read(rc_raw / fname)
    assert [p.name for p in plots] == ["Transient Analysis", "AC Analysis",
                                       "Operating Point"]
    tran, ac, op = plots
    assert tran.names == ["time", "v(in)", "v(out)"]
    assert not tran.complex and ac.complex
    # AC: complex, against the RC's transfer function
    f = ac.scale
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(10e9)
    assert np.isrealobj(f)
    assert np.allclose(ac["v(out)"] / ac["v(in)"], h_rc(f), rtol=1e-6, atol=1e-9)
    # transient: a 1 V step at 1 ns into tau = 1 ns
    t = tran.scale
    v = tran["V(OUT)"]                      # case-insensitive
    after = t > 1.2e-9
    want = 0.5 + (1 - np.exp(-(t[after] - 1e-9) / TAU))
    assert np.max(np.abs(v[after] - want)) < 5e-3
    # operating point: one point, 0.5 V everywhere
    assert len(op) == 1 and op["v(out)"][0] == pytest.approx(0.5)


def test_binary_and_ascii_agree(rc_raw):
    b = raw.read(rc_raw / "rc_bin.raw")
    a = raw.read(rc_raw / "rc_ascii.raw")
    for pb, pa in zip(b, a):
        assert pb.names == pa.names
        for n in pb.names:
            assert np.allclose(pb[n], pa[n], rtol=1e-12, atol=0)


def test_find_by_kind(rc_raw):
    f = rc_raw / "rc_bin.raw"
    assert raw.find(f, "ac").name == "AC Analysis"
    assert raw.find(f, "TRANSIENT").name == "Transient Analysis"
    assert raw.find(f, "op").name == "Operating Point"


def test_noise_plots(rc_noise):
    f = rc_noise / "rc_noise.raw"
    p = raw.find(f, "noise spectral")
    assert "onoise_spectrum" in p.names and np.isrealobj(p["onoise_spectrum"])
    assert raw.find(f, "integrated noise").names == ["v(onoise_total)", "v(inoise_total)"]


def test_absent_vector_and_plot(rc_raw):
    f = rc_raw / "rc_bin.raw"
    with pytest.raises(RawError, match=r"rc_bin.raw.*no vector 'v\(nope\)'"):
        raw.find(f, "ac")["v(nope)"]
    with pytest.raises(RawError, match=r"rc_bin.raw.*no plot named like 'noise'"):
        raw.find(f, "noise")


# ---- faults: each one a RawError naming the file and the fault -----------------------

def test_missing(tmp_path):
    f = tmp_path / "gone.raw"
    with pytest.raises(RawError, match=r"gone.raw: missing"):
        raw.read(f)


def test_empty(tmp_path):
    f = tmp_path / "empty.raw"
    f.write_bytes(b"")
    with pytest.raises(RawError, match=r"empty.raw: empty"):
        raw.read(f)
    f.write_bytes(b"\n  \n")
    with pytest.raises(RawError, match=r"empty.raw: empty"):
        raw.read(f)


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("cut", [0.1, 0.5, 0.999])
def test_truncated(rc_raw, tmp_path, fname, cut):
    data = (rc_raw / fname).read_bytes()
    f = tmp_path / ("cut_" + fname)
    f.write_bytes(data[: int(len(data) * cut)])
    with pytest.raises(RawError, match=r"cut_rc_\w+\.raw: truncated"):
        raw.read(f)


def test_truncated_header(rc_raw, tmp_path):
    data = (rc_raw / "rc_bin.raw").read_bytes()
    f = tmp_path / "head.raw"
    f.write_bytes(data[: data.index(b"\nVariables:") + 20])
    with pytest.raises(RawError, match=r"head.raw: truncated"):
        raw.read(f)


@pytest.mark.parametrize("old,new", [
    (b"No. Points: 71", b"No. Points: 7x1"),        # number field garbled
    (b"Flags: complex", b"Flags: cmplx"),            # unknown flags
    (b"Plotname: AC", b"Plotnmae: AC"),              # unknown key
    (b"\t1\tv(in)", b"\tI\tv(in)"),                  # variable list garbled
])
def test_garbled_header(rc_raw, tmp_path, old, new):
    data = (rc_raw / "rc_bin.raw").read_bytes()
    assert old in data
    f = tmp_path / "garbled.raw"
    f.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match=r"garbled.raw: garbled"):
        raw.read(f)


def test_garbled_not_a_raw_file(tmp_path):
    f = tmp_path / "noise.raw"
    f.write_bytes(np.random.default_rng(0).bytes(4096))
    with pytest.raises(RawError, match=r"noise.raw: garbled"):
        raw.read(f)


def test_garbled_binary_data(rc_raw, tmp_path):
    """NaN bytes in the data, and stray bytes after the last plot."""
    data = bytearray((rc_raw / "rc_bin.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    nan = np.array([np.nan]).tobytes()
    bad = bytes(data[: start + 800]) + nan + bytes(data[start + 808:])
    f = tmp_path / "nan.raw"
    f.write_bytes(bad)
    with pytest.raises(RawError, match=r"nan.raw: garbled.*non-finite"):
        raw.read(f)
    f.write_bytes(bytes(data) + b"\x00\x01junk")
    with pytest.raises(RawError, match=r"nan.raw: garbled.*not a new plot"):
        raw.read(f)


def test_garbled_ascii_data(rc_raw, tmp_path):
    text = (rc_raw / "rc_ascii.raw").read_text()
    i = text.index("Values:")
    j = text.index("e-", i + 40)
    f = tmp_path / "asc.raw"
    f.write_text(text[:j] + "q" + text[j + 1:])
    with pytest.raises(RawError, match=r"asc.raw: garbled"):
        raw.read(f)
