"""Tests of bench/measure.py: raw-file reading on real ngspice output, and
each figure on synthetic records whose answer is known in closed form."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure as m  # noqa: E402

# Coherent record: 1000 points at 1 ns = 1 us, whole periods of every
# multiple of 1 MHz.
N = 1000
DT = 1e-9
T = np.arange(N) * DT
F_IF = 10e6


def cis(a, f, phase=0.0):
    return a * np.exp(1j * (2 * np.pi * f * T + phase))


# --------------------------------------------------------------------------
# raw files from ngspice
# --------------------------------------------------------------------------

RC_DECK = """tiny RC for raw-file tests
V1 IN 0 pulse(0 1 2n 1n 1n 5n 20n) ac 1
R1 IN OUT 1k
C1 OUT 0 1p
.control
set filetype=binary
tran 0.1n 30n
write {d}/rc_bin.raw v(in) v(out)
set filetype=ascii
write {d}/rc_asc.raw v(in) v(out)
ac dec 10 1e6 1e10
set filetype=binary
write {d}/ac_bin.raw v(out)
set filetype=ascii
write {d}/ac_asc.raw v(out)
.endc
.end
"""

MULTI_DECK = """tiny RC, two analyses in one raw file
V1 in 0 pulse(0 1 2n 1n 1n 5n 20n) ac 1
R1 in out 1k
C1 out 0 1p
.tran 0.1n 30n
.ac dec 10 1e6 1e10
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to make real raw files"
    d = tmp_path_factory.mktemp("raw")
    (d / "rc.cir").write_text(RC_DECK.format(d=d))
    subprocess.run([ngspice, "-b", str(d / "rc.cir")], check=True,
                   capture_output=True, cwd=d)
    (d / "multi.cir").write_text(MULTI_DECK)
    subprocess.run([ngspice, "-b", "-r", str(d / "multi.raw"), str(d / "multi.cir")],
                   check=True, capture_output=True, cwd=d)
    return d


def test_binary_and_ascii_agree(raws):
    b = m.read_raw(raws / "rc_bin.raw")
    a = m.read_raw(raws / "rc_asc.raw")
    assert set(b) == {"time", "v(in)", "v(out)"}
    assert set(a) == set(b)
    for k in b:
        assert b[k].dtype == float
        np.testing.assert_allclose(a[k], b[k], rtol=1e-12, atol=1e-15)
    t, vin, vout = b["time"], b["v(in)"], b["v(out)"]
    assert t[0] == 0 and abs(t[-1] - 30e-9) < 1e-15
    # pulse: 0 before 2 ns, 1 V on the flat top 3..8 ns
    assert np.all(vin[t < 2e-9] == 0)
    top = (t > 3.05e-9) & (t < 8e-9)
    np.testing.assert_allclose(vin[top], 1.0, atol=1e-12)
    # RC = 1 ns: after 5 tau on the top the output is within 1 % of 1 V
    assert 0.99 < np.interp(8e-9, t, vout) < 1.0


def test_ac_is_complex_and_right(raws):
    for name in ("ac_bin.raw", "ac_asc.raw"):
        v = m.read_raw(raws / name)
        f = v["frequency"].real
        h = v["v(out)"]
        assert np.iscomplexobj(h)
        expect = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
        np.testing.assert_allclose(h, expect, rtol=1e-9)
        # sign of the phase: an RC low-pass lags
        assert np.all(h.imag[f > 0] < 0)


def test_several_plots_last_by_default(raws):
    last = m.read_raw(raws / "multi.raw")
    first = m.read_raw(raws / "multi.raw", plot=0)
    names = {("time" in d) for d in (last, first)}
    assert names == {True, False}  # one transient, one AC plot
    with pytest.raises(m.MeasureError, match="plot 5"):
        m.read_raw(raws / "multi.raw", plot=5)


def test_missing_file():
    with pytest.raises(m.MeasureError, match="cannot read"):
        m.read_raw("/nonexistent/nothing.raw")


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_truncated_body(raws, tmp_path, name):
    buf = (raws / name).read_bytes()
    cut = tmp_path / ("cut_" + name)
    cut.write_bytes(buf[: len(buf) - 200])
    with pytest.raises(m.MeasureError, match="truncated"):
        m.read_raw(cut)


def test_truncated_in_header(raws, tmp_path):
    buf = (raws / "rc_bin.raw").read_bytes()
    cut = tmp_path / "cut_head.raw"
    cut.write_bytes(buf[: buf.index(b"Variables:\n") + 20])
    with pytest.raises(m.MeasureError, match="garbled"):
        m.read_raw(cut)


@pytest.mark.parametrize("old,new", [
    (b"No. Variables: 3", b"No. Variables: x"),
    (b"No. Variables: 3", b"No. Variablez: 3"),
    (b"No. Points:", b"No. Pointz:"),
    (b"Variables:\n", b"Variablex:\n"),
    (b"\t1\tv(in)", b"\t7\tv(in)"),
])
@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_garbled_header(raws, tmp_path, name, old, new):
    buf = (raws / name).read_bytes()
    assert old in buf
    bad = tmp_path / ("bad_" + name)
    bad.write_bytes(buf.replace(old, new, 1))
    with pytest.raises(m.MeasureError, match="garbled"):
        m.read_raw(bad)


def test_empty_file(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(m.MeasureError):
        m.read_raw(p)


# --------------------------------------------------------------------------
# uniform, tone
# --------------------------------------------------------------------------

def test_uniform_grid_and_values():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 6.0, 8.0])  # y = 2 t
    tu, yu = m.uniform(t, y, 0.0, 4.0, 8)
    np.testing.assert_allclose(tu, np.arange(8) * 0.5)  # endpoint excluded
    np.testing.assert_allclose(yu, 2 * tu)
    _, zu = m.uniform(t, y + 1j * y, 1.0, 3.0, 4)
    np.testing.assert_allclose(zu, (2 + 2j) * (1.0 + 0.5 * np.arange(4)))


@pytest.mark.parametrize("t0,t1", [(-0.1, 3.0), (0.0, 4.1)])
def test_uniform_outside(t0, t1):
    t = np.array([0.0, 1.0, 3.0, 4.0])
    with pytest.raises(m.MeasureError, match="not inside"):
        m.uniform(t, t, t0, t1, 10)


def test_tone_real_and_complex_amplitudes():
    x = 0.3 * np.cos(2 * np.pi * F_IF * T + 0.5)
    a = m.tone(T, x, F_IF)
    assert abs(abs(a) - 0.3) < 1e-12 and abs(np.angle(a) - 0.5) < 1e-9
    z = cis(0.7, F_IF, -1.0)
    assert abs(m.tone(T, z, F_IF) - 0.7 * np.exp(-1j)) < 1e-12
    assert abs(m.tone(T, z, -F_IF)) < 1e-12


def test_tone_refuses_non_coherent():
    x = np.cos(2 * np.pi * 10.5e6 * T)
    with pytest.raises(m.MeasureError, match="not coherent"):
        m.tone(T, x, 10.5e6)


def test_tone_refuses_non_uniform():
    t = T.copy()
    t[500] += 0.3 * DT
    with pytest.raises(m.MeasureError, match="uniform"):
        m.tone(t, np.cos(2 * np.pi * F_IF * t), F_IF)


def test_uniform_then_tone_on_irregular_time():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0.0, 2e-6], rng.uniform(0, 2e-6, 20000)]))
    x = 0.25 * np.cos(2 * np.pi * F_IF * t)
    tu, xu = m.uniform(t, x, 0.5e-6, 1.5e-6, 2000)
    assert abs(abs(m.tone(tu, xu, F_IF)) - 0.25) < 1e-3


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

def iq_dict(z):
    """Split z into the four pin voltages around a 0.9 V common mode."""
    return {"v(ifip)": 0.9 + z.real / 2, "v(ifin)": 0.9 - z.real / 2,
            "v(ifqp)": 0.9 + z.imag / 2, "v(ifqn)": 0.9 - z.imag / 2}


def test_iq_z():
    z = cis(0.2, F_IF, 0.3)
    np.testing.assert_allclose(m.iq_z(iq_dict(z)), z, atol=1e-15)
    with pytest.raises(m.MeasureError, match="v\\(ifqn\\)"):
        m.iq_z({k: v for k, v in iq_dict(z).items() if k != "v(ifqn)"})


def test_hrr_known_40db():
    zw = cis(1.0, F_IF) + cis(0.001, -F_IF)   # small image does no harm
    zh = cis(0.01, -F_IF)
    assert abs(m.hrr_db(T, zw, zh, F_IF) - 40.0) < 0.1
    assert abs(m.hrr_db(T, zw, cis(0.01, F_IF), F_IF) - 40.0) < 0.1


def test_hrr_harmonic_takes_larger_sign_both_orders():
    zw = cis(1.0, F_IF)
    a = cis(0.01, F_IF) + cis(0.02, -F_IF)    # larger at -f: 33.98 dB
    b = cis(0.02, F_IF) + cis(0.01, -F_IF)    # larger at +f: 33.98 dB
    expect = 20 * math.log10(1 / 0.02)
    assert abs(m.hrr_db(T, zw, a, F_IF) - expect) < 1e-6
    assert abs(m.hrr_db(T, zw, b, F_IF) - expect) < 1e-6


def test_hrr_iq_swapped_raises():
    zw = cis(1.0, F_IF)
    swapped = zw.imag + 1j * zw.real         # I and Q exchanged
    with pytest.raises(m.MeasureError, match="-f_IF"):
        m.hrr_db(T, swapped, cis(0.01, -F_IF), F_IF)
    lagging = np.conj(zw)                    # Q negated
    with pytest.raises(m.MeasureError, match="-f_IF"):
        m.hrr_db(T, lagging, cis(0.01, -F_IF), F_IF)


def test_sideband_value_and_sign():
    z = cis(1.0, F_IF) + cis(0.01, -F_IF)
    assert abs(m.sideband_db(T, z, [F_IF]) - 40.0) < 1e-6
    swapped = z.imag + 1j * z.real
    assert abs(m.sideband_db(T, swapped, [F_IF]) + 40.0) < 1e-6
    assert abs(m.sideband_db(T, np.conj(z), [F_IF]) + 40.0) < 1e-6


def test_sideband_worst_both_orders():
    f1, f2 = 5e6, 20e6
    z_a = cis(1, f1) + cis(0.01, -f1) + cis(1, f2) + cis(0.1, -f2)   # 40, 20
    z_b = cis(1, f1) + cis(0.1, -f1) + cis(1, f2) + cis(0.01, -f2)   # 20, 40
    assert abs(m.sideband_db(T, z_a, [f1, f2]) - 20.0) < 1e-6
    assert abs(m.sideband_db(T, z_b, [f1, f2]) - 20.0) < 1e-6
    assert abs(m.sideband_db(T, z_a, [f2, f1]) - 20.0) < 1e-6


def test_conv_loss_known_20db():
    f_rf = 310e6
    t = np.arange(10000) * 0.1e-9            # 1 us at 10 GS/s
    rf = 0.1 * np.cos(2 * np.pi * f_rf * t)
    vi = 0.01 * np.cos(2 * np.pi * F_IF * t)
    vq = 0.01 * np.sin(2 * np.pi * F_IF * t)
    assert abs(m.conv_loss_db(t, rf, f_rf, vi, vq, F_IF) - 20.0) < 0.01


def test_conv_loss_worse_of_i_and_q_both_orders():
    f_rf = 310e6
    t = np.arange(10000) * 0.1e-9
    rf = 0.1 * np.cos(2 * np.pi * f_rf * t)
    big = 0.02 * np.cos(2 * np.pi * F_IF * t)     # 13.98 dB
    small = 0.01 * np.sin(2 * np.pi * F_IF * t)   # 20.00 dB
    assert abs(m.conv_loss_db(t, rf, f_rf, big, small, F_IF) - 20.0) < 0.01
    assert abs(m.conv_loss_db(t, rf, f_rf, small, big, F_IF) - 20.0) < 0.01


def test_im3_known_and_worst_both_orders():
    f1, f2 = 9e6, 11e6                        # products at 7 and 13 MHz
    base = cis(0.1, f1) + cis(0.1, f2)
    lo_worse = base + cis(0.001, 2 * f1 - f2) + cis(0.0001, 2 * f2 - f1)
    hi_worse = base + cis(0.0001, 2 * f1 - f2) + cis(0.001, 2 * f2 - f1)
    assert abs(m.im3_dbc(T, lo_worse, f1, f2) + 40.0) < 1e-6
    assert abs(m.im3_dbc(T, hi_worse, f1, f2) + 40.0) < 1e-6


def test_im3_product_against_nearer_tone():
    f1, f2 = 9e6, 11e6
    z = cis(0.1, f1) + cis(0.01, f2) + cis(0.001, 2 * f1 - f2) + cis(1e-5, 2 * f2 - f1)
    # 2f1-f2 against f1: -40 dB; 2f2-f1 against f2: -60 dB; against f1 it
    # would be -80 dB, so only the right pairing gives -40.
    assert abs(m.im3_dbc(T, z, f1, f2) + 40.0) < 1e-6
    z2 = cis(0.01, f1) + cis(0.1, f2) + cis(1e-5, 2 * f1 - f2) + cis(0.001, 2 * f2 - f1)
    assert abs(m.im3_dbc(T, z2, f1, f2) + 40.0) < 1e-6


def test_bandwidth_single_pole():
    fc = 123e6
    f = np.linspace(1e6, 1e9, 2000)
    g = 1 / np.abs(1 + 1j * f / fc)
    # -3 dB of a single pole is at fc * sqrt(10^0.3 - 1) = 0.9977 fc
    expect = fc * math.sqrt(10 ** 0.3 - 1) / 1e6
    assert abs(m.bandwidth_mhz(f, 5.0 * g) - expect) < 0.01


def test_bandwidth_interpolates_in_db_linear_f():
    f = [1e6, 100e6, 200e6, 300e6]
    g = [1.0, 10 ** (-1 / 20), 10 ** (-5 / 20), 10 ** (-10 / 20)]  # 0, -1, -5, -10 dB
    assert abs(m.bandwidth_mhz(f, g) - 150.0) < 1e-9


def test_bandwidth_takes_first_crossing():
    f = [1e6, 100e6, 200e6, 300e6, 400e6]
    g = [1.0, 10 ** (-4 / 20), 1.0, 10 ** (-6 / 20), 0.1]  # dips, recovers, falls
    first = 1 + (99.0) * 3 / 4
    assert abs(m.bandwidth_mhz(f, g) - first) < 1e-9


def test_bandwidth_never_falls_raises():
    f = [1e6, 100e6, 200e6]
    g = [1.0, 0.9, 0.8]                       # -1.9 dB at the top
    with pytest.raises(m.MeasureError, match="no -3 dB"):
        m.bandwidth_mhz(f, g)
