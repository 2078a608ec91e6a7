"""Pulse-width measure of bench/whole.py: interpolated crossings, not the sample grid."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import whole  # noqa: E402
from measure import MeasureError  # noqa: E402

T_LO = 1 / 300e6


def pulse_train(t, start, width, edge=50e-12, vdd=1.8):
    """Trapezoidal pulses, one per LO period: high `width` at vdd/2, `edge` 0-100 % ramps."""
    ph = np.mod(t - start + T_LO / 4, T_LO) - T_LO / 4   # -T/4 .. 3T/4, the pulse inside
    rise = np.clip((ph + edge / 2) / edge, 0, 1)
    fall = np.clip((width + edge / 2 - ph) / edge, 0, 1)
    return vdd * np.minimum(rise, fall)


def test_widths_resolve_below_the_sample_step():
    t = np.arange(0, 100e-9, 5e-12)
    widths = [400.0, 401.3, 398.7, 405.0, 395.0, 400.0, 402.2, 397.9]
    rec = {f"v(xdut.p{k})": pulse_train(t, 0.3e-9 + k * T_LO / 8, w * 1e-12)
           for k, w in enumerate(widths)}
    got = whole.widths_ps(t, rec, 1.8)
    assert np.allclose(got, widths, atol=0.05)


def test_a_line_that_never_switches_is_refused():
    t = np.arange(0, 100e-9, 5e-12)
    rec = {f"v(xdut.p{k})": pulse_train(t, 0.3e-9 + k * T_LO / 8, 400e-12) for k in range(8)}
    rec["v(xdut.p5)"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="line 5"):
        whole.widths_ps(t, rec, 1.8)
