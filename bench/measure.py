"""Measurements on ngspice results for the cattail mixer benches.

Reads ngspice raw files and turns the I/Q outputs into the figures of the
specification: harmonic rejection, sideband (image) rejection, conversion
loss, IM3 and -3 dB bandwidth.  Every spectral figure is taken from a single
DFT bin of a coherent record (a whole number of periods of every tone), so
no window is used and no leakage corrects the answer.

Conventions
  z = (v(ifip) - v(ifin)) + j (v(ifqp) - v(ifqn))   the complex IF
  a tone at +f in z is the wanted sideband (Q lags I by -90 deg, i.e.
  z = A e^{+j 2 pi f t}); a tone at -f is its image.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A result file or record that cannot give a trustworthy figure."""


# --------------------------------------------------------------------------
# ngspice raw files
# --------------------------------------------------------------------------

_DATA_MARKERS = ("Binary:", "Values:")


def _next_line(buf, pos):
    """Return (line text, position after it) of the line starting at pos."""
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
        nxt = end
    else:
        nxt = end + 1
    return buf[pos:end].decode("latin-1").rstrip("\r"), nxt


def _header_int(header, key, path):
    if key not in header:
        raise MeasureError(f"{path}: garbled header, no '{key}:' line")
    text = header[key].strip()
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(
            f"{path}: garbled header, '{key}: {text}' is not an integer") from None
    if value < 0:
        raise MeasureError(f"{path}: garbled header, '{key}: {text}' is negative")
    return value


def _read_header(buf, pos, path):
    """Parse one plot header starting at pos.

    Returns (plot dict without data, position of the first data byte,
    'binary' or 'ascii'), or None if only white space is left.
    """
    header = {}
    names = None
    while True:
        if pos >= len(buf):
            if not header:
                return None
            raise MeasureError(f"{path}: garbled header, no 'Binary:' or "
                               "'Values:' line before the end of the file")
        line, pos = _next_line(buf, pos)
        if not line.strip():
            continue
        if line.startswith(_DATA_MARKERS):
            kind = "binary" if line.startswith("Binary:") else "ascii"
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise MeasureError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip()
        if key == "Variables":
            nvars = _header_int(header, "No. Variables", path)
            if nvars < 1:
                raise MeasureError(f"{path}: garbled header, no variables")
            names = []
            for k in range(nvars):
                if pos >= len(buf):
                    raise MeasureError(f"{path}: garbled header, 'Variables:' "
                                       f"block ends after {k} of {nvars}")
                vline, pos = _next_line(buf, pos)
                fields = vline.split()
                if len(fields) < 3 or fields[0] != str(k):
                    raise MeasureError(f"{path}: garbled header, variable {k} "
                                       f"reads {vline[:60]!r}")
                names.append(fields[1].lower())
            continue
        header[key] = value

    nvars = _header_int(header, "No. Variables", path)
    npoints = _header_int(header, "No. Points", path)
    if names is None:
        raise MeasureError(f"{path}: garbled header, no 'Variables:' block")
    if npoints < 1:
        raise MeasureError(f"{path}: plot holds no points")
    flags = header.get("Flags", "real").lower().split()
    plot = {"name": header.get("Plotname", "").strip(), "names": names,
            "nvars": nvars, "npoints": npoints, "complex": "complex" in flags}
    return plot, pos, kind


def _read_binary(buf, pos, plot, path):
    """Binary body: npoints records of nvars float64 (two if complex)."""
    width = 2 if plot["complex"] else 1
    count = plot["npoints"] * plot["nvars"] * width
    nbytes = 8 * count
    if len(buf) - pos < nbytes:
        raise MeasureError(
            f"{path}: truncated body in plot '{plot['name']}': "
            f"{len(buf) - pos} bytes for {plot['npoints']} points x "
            f"{plot['nvars']} variables ({nbytes} bytes)")
    data = np.frombuffer(buf, dtype="<f8", count=count, offset=pos)
    data = data.reshape(plot["npoints"], plot["nvars"], width)
    if plot["complex"]:
        data = data[:, :, 0] + 1j * data[:, :, 1]
    else:
        data = data[:, :, 0]
    return data, pos + nbytes


def _read_ascii(buf, pos, plot, path):
    """ASCII body: per point 'index<TAB>value' then nvars-1 lines of values."""
    npoints, nvars = plot["npoints"], plot["nvars"]
    dtype = complex if plot["complex"] else float
    data = np.empty((npoints, nvars), dtype=dtype)
    for p in range(npoints):
        for v in range(nvars):
            line = ""
            while not line.strip():
                if pos >= len(buf):
                    raise MeasureError(
                        f"{path}: truncated body in plot '{plot['name']}': "
                        f"ends at point {p} of {npoints}, variable {v} of {nvars}")
                line, pos = _next_line(buf, pos)
            fields = line.split()
            if v == 0:
                if len(fields) != 2 or fields[0] != str(p):
                    raise MeasureError(f"{path}: garbled value line for point "
                                       f"{p}: {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise MeasureError(f"{path}: garbled value line for point "
                                       f"{p}: {line[:60]!r}")
                text = fields[0]
            try:
                if plot["complex"]:
                    re, im = text.split(",")
                    data[p, v] = complex(float(re), float(im))
                else:
                    data[p, v] = float(text)
            except ValueError:
                raise MeasureError(f"{path}: garbled value {text!r} at point "
                                   f"{p}") from None
    return data, pos


def read_raw(path, plot=-1):
    """Read one plot of an ngspice raw file (binary or ascii).

    Returns {variable name lower-cased: numpy array}; complex arrays for a
    complex (AC) plot.  With several plots in the file, `plot` picks one by
    index (default: the last).  Raises MeasureError on a missing file, a
    garbled header or a truncated body; never returns partial data.
    """
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read raw file ({exc.strerror})") from None

    plots = []
    pos = 0
    while True:
        parsed = _read_header(buf, pos, path)
        if parsed is None:
            break
        info, pos, kind = parsed
        reader = _read_binary if kind == "binary" else _read_ascii
        data, pos = reader(buf, pos, info, path)
        plots.append((info, data))
    if not plots:
        raise MeasureError(f"{path}: empty raw file")
    try:
        info, data = plots[plot]
    except IndexError:
        raise MeasureError(f"{path}: plot {plot} asked, the file holds "
                           f"{len(plots)}") from None
    return {name: data[:, k].copy() for k, name in enumerate(info["names"])}


# --------------------------------------------------------------------------
# Records and single-bin DFT
# --------------------------------------------------------------------------

def uniform(t, y, t0, t1, n):
    """Resample y(t) linearly onto t0 + k (t1 - t0)/n, k = 0..n-1.

    The end point is excluded so that a record of whole periods is coherent.
    Raises MeasureError if [t0, t1] is not inside t.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("uniform: t and y must be 1-D of equal length >= 2")
    if np.any(np.diff(t) < 0):
        raise MeasureError("uniform: time is not monotonic")
    if not (t1 > t0) or n < 2:
        raise MeasureError(f"uniform: need t1 > t0 and n >= 2 (t0={t0}, t1={t1}, n={n})")
    tol = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(f"uniform: [{t0:.6g}, {t1:.6g}] s is not inside the "
                           f"record [{t[0]:.6g}, {t[-1]:.6g}] s")
    tu = t0 + np.arange(n) * ((t1 - t0) / n)
    if np.iscomplexobj(y):
        yu = np.interp(tu, t, y.real) + 1j * np.interp(tu, t, y.imag)
    else:
        yu = np.interp(tu, t, y)
    return tu, yu


def tone(t, x, f):
    """Complex amplitude of frequency f in a uniform, coherent record.

    Real x:    (2/N) sum x e^{-j 2 pi f t}  (a cosine of amplitude A gives A)
    Complex x: (1/N) sum x e^{-j 2 pi f t}  (A e^{j 2 pi f t} gives A)
    Raises MeasureError unless N dt f is within 1e-6 of an integer.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    n = len(t)
    if n < 2 or x.shape != t.shape:
        raise MeasureError("tone: t and x must be 1-D of equal length >= 2")
    dt = (t[-1] - t[0]) / (n - 1)
    if np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise MeasureError("tone: record is not uniformly sampled (use uniform())")
    periods = n * dt * f
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"tone: record of {n * dt:.6g} s holds {periods:.6f} "
                           f"periods of {f:.6g} Hz, not a whole number (not coherent)")
    if abs(f) * dt >= 0.5:
        raise MeasureError(f"tone: {f:.6g} Hz is above the Nyquist frequency "
                           f"{0.5 / dt:.6g} Hz of the record")
    scale = 1.0 / n if np.iscomplexobj(x) else 2.0 / n
    return complex(scale * np.sum(x * np.exp(-2j * np.pi * f * t)))


def iq_z(v):
    """Complex IF from the four IF pins: (ifip - ifin) + j (ifqp - ifqn)."""
    try:
        return (v["v(ifip)"] - v["v(ifin)"]) + 1j * (v["v(ifqp)"] - v["v(ifqn)"])
    except KeyError as exc:
        raise MeasureError(f"iq_z: result has no {exc.args[0]}") from None


def _db(ratio):
    """20 log10 of a magnitude ratio; +inf for a zero denominator."""
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(ratio))


def _ratio(num, den):
    return math.inf if den == 0 else num / den


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def hrr_db(t, z_wanted, z_harm, f_if):
    """Harmonic rejection in dB: wanted IF over the harmonic's IF.

    z_wanted: IF record for the RF input at f_LO + f_IF; z_harm: IF record
    for the same RF amplitude at k f_LO + f_IF (k = 3, 5).  The wanted tone
    must land at +f_IF; the harmonic is counted at whichever of +-f_IF is
    larger (odd harmonics land on either sign).
    """
    wanted = abs(tone(t, z_wanted, f_if))
    image = abs(tone(t, z_wanted, -f_if))
    if image >= wanted:
        raise MeasureError("wanted tone at -f_IF: I and Q swapped or Q lags I")
    harmonic = max(abs(tone(t, z_harm, f_if)), abs(tone(t, z_harm, -f_if)))
    return _db(_ratio(wanted, harmonic))


def sideband_db(t, z, freqs):
    """Sideband rejection in dB: the worst (smallest) over the tones f of
    20 log10(|Z(+f)| / |Z(-f)|)."""
    freqs = list(freqs)
    if not freqs:
        raise MeasureError("sideband_db: no tones given")
    return min(_db(_ratio(abs(tone(t, z, f)), abs(tone(t, z, -f)))) for f in freqs)


def conv_loss_db(t, v_rf, f_rf, v_i, v_q, f_if):
    """Conversion loss in dB from the differential RF pins to each IF output:
    20 log10(|RF(f_rf)| / |IF(f_if)|), the worse (larger) of I and Q."""
    rf = abs(tone(t, v_rf, f_rf))
    loss_i = _db(_ratio(rf, abs(tone(t, v_i, f_if))))
    loss_q = _db(_ratio(rf, abs(tone(t, v_q, f_if))))
    return max(loss_i, loss_q)


def im3_dbc(t, z, f1, f2):
    """Third-order intermodulation in dBc: the products at 2 f1 - f2 and
    2 f2 - f1, each against its nearer tone (f1 and f2 respectively); the
    worst (largest) of the two."""
    a1 = abs(tone(t, z, f1))
    a2 = abs(tone(t, z, f2))
    p1 = abs(tone(t, z, 2 * f1 - f2))
    p2 = abs(tone(t, z, 2 * f2 - f1))
    if a1 == 0 or a2 == 0:
        raise MeasureError("im3_dbc: a test tone is absent from the record")
    return max(_db(p1 / a1), _db(p2 / a2))


def bandwidth_mhz(freqs_hz, gains):
    """-3 dB bandwidth in MHz of a gain response (linear magnitudes).

    Gains are normalised to the one at the lowest frequency; the first fall
    to -3 dB is found by linear interpolation of dB against frequency.
    Raises MeasureError if the response never falls 3 dB in the range.
    """
    f = np.asarray(freqs_hz, dtype=float)
    g = np.abs(np.asarray(gains))
    if f.ndim != 1 or f.shape != g.shape or len(f) < 2:
        raise MeasureError("bandwidth_mhz: need two or more frequencies and gains")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("bandwidth_mhz: frequencies must rise strictly")
    if g[0] <= 0:
        raise MeasureError("bandwidth_mhz: zero gain at the lowest frequency")
    with np.errstate(divide="ignore"):
        db = 20.0 * np.log10(g / g[0])
    below = np.nonzero(db <= -3.0)[0]
    if len(below) == 0:
        raise MeasureError(f"bandwidth_mhz: response falls only {-db.min():.2f} dB "
                           f"up to {f[-1] / 1e6:.6g} MHz, no -3 dB point in range")
    k = below[0]
    f3 = f[k - 1] + (-3.0 - db[k - 1]) * (f[k] - f[k - 1]) / (db[k] - db[k - 1])
    return float(f3 / 1e6)


def _main(argv):
    """Print the variables and sizes of a raw file (a quick look)."""
    for path in argv:
        data = read_raw(path)
        print(os.path.basename(path))
        for name, arr in data.items():
            print(f"  {name:24s} {len(arr)} {arr.dtype}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(_main(sys.argv[1:]))
