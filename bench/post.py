"""Mixer bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# Take every record as one period of the 10 MHz grid on which all tones and products sit.
F_GRID = 10e6
T_REC = 1 / F_GRID
N_REC = 20000            # 5 ps resampling step: above 8 f_LO's harmonics of interest
F_LO = 300e6


def record(v, k, names):
    """Uniform, coherent 100 ns record k of the given vectors: (t, {name: samples})."""
    t, seg = v["time"], v["v(seg)"]
    inside = np.nonzero(np.abs(seg - k) < 0.5)[0]
    if inside.size == 0:
        raise m.MeasureError(f"record {k}: node seg never takes the value {k}")
    t0 = t[inside[0]]
    if t[inside[-1]] < t0 + T_REC * (1 - 1e-3):
        raise m.MeasureError(f"record {k}: {(t[inside[-1]] - t0) * 1e9:.1f} ns long, needs 100 ns")
    out = {}
    for name in names:
        tu, out[name] = m.uniform(t, v[name], t0, t0 + T_REC, N_REC)
    return tu, out


def z_of(rec):
    """z = I + jQ of a record."""
    return m.iq_z(rec)


IF_NAMES = ["v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)"]


def tone_vpp(t, z, freqs):
    """Smallest peak-to-peak level at the IF over the tones at +f in z."""
    return 2 * min(abs(m.tone(t, z, f)) for f in freqs)


def hrr(v, suffix=""):
    """HRR3 at 10 MHz IF and HRR5 at 20 MHz IF, each against the wanted tone at the same IF.

    Record 0 holds the wanted tones at f_LO + 10 and f_LO + 20 MHz; record 1 the tones at
    3 f_LO + 10 and 5 f_LO + 20 MHz, all at one amplitude. The IF filter acts alike on a wanted
    tone and a harmonic at the same IF, so it cancels from each ratio. The IF nodes are
    ifip, ifin, ifqp, ifqn followed by the suffix.
    """
    names = [f"v({n}{suffix})" for n in ("ifip", "ifin", "ifqp", "ifqn")]
    t, r0 = record(v, 0, names)
    _, r1 = record(v, 1, names)
    z0, z1 = (m.iq_z({plain: r[name] for plain, name in zip(IF_NAMES, names)}) for r in (r0, r1))
    return {
        "hrr3_db": m.hrr_db(t, z0, z1, 10e6),
        "hrr5_db": m.hrr_db(t, z0, z1, 20e6),
        "sideband10_db": m.sideband_db(t, z0, [10e6]),
    }


def corehrr(v):
    """HRR3 and HRR5 of the core alone at the nominal IF load and at twice it."""
    nominal, twice = hrr(v), hrr(v, "2")
    return {
        "hrr3_core_db": nominal["hrr3_db"],
        "hrr5_core_db": nominal["hrr5_db"],
        "hrr3_core_2x_db": twice["hrr3_db"],
        "hrr5_core_2x_db": twice["hrr5_db"],
    }


def conv(v):
    """Conversion loss from the RF pins to the worse of I and Q at 10 MHz IF."""
    t, r = record(v, 0, IF_NAMES + ["v(rfp)", "v(rfn)"])
    v_rf = r["v(rfp)"] - r["v(rfn)"]
    return {"cl_db": m.conv_loss_db(t, v_rf, F_LO + 10e6, r["v(ifip)"] - r["v(ifin)"],
                                    r["v(ifqp)"] - r["v(ifqn)"], 10e6)}


IFBW_TONES = np.arange(10e6, 531e6, 40e6)


def ifbw(v):
    """IF 3-dB bandwidth: |z(+f)| over the RF pins' amplitude at f_LO + f, for each tone."""
    t, r = record(v, 0, IF_NAMES + ["v(rfp)", "v(rfn)"])
    z, v_rf = z_of(r), r["v(rfp)"] - r["v(rfn)"]
    gains = [abs(m.tone(t, z, f)) / abs(m.tone(t, v_rf, F_LO + f)) for f in IFBW_TONES]
    return {"bw_mhz": m.bandwidth_mhz(IFBW_TONES, gains)}


IM3_LEVEL_VPP = 0.1   # per tone, differential, at the IF (specification)
T_RECOVER = 150e-12   # a branch node counts as live once its switch has been off this long


def im3(v):
    """IM3 of tones at 30 and 50 MHz IF, and the lowest branch-node voltages over the record.

    node_min_v: lowest voltage of a live node (its pulse line below vdd/2 for T_RECOVER and more);
    feedthrough_min_v: lowest voltage of any node at any time (includes the turn-off kick).
    """
    nodes = sorted(k for k in v if k.startswith("v(xdut.xcore.n"))
    lines = [f"v(xdut.p{j})" for j in range(8)]
    if len(nodes) != 32 or any(p not in v for p in lines):
        raise m.MeasureError(f"im3: expected 32 branch nodes and 8 pulse lines, found {len(nodes)} nodes")
    t, r = record(v, 0, IF_NAMES + nodes + lines)
    dt = t[1] - t[0]
    hold = int(np.ceil(T_RECOVER / dt))
    live_min = np.inf
    for n in nodes:
        p = r[f"v(xdut.p{n[-2]})"]            # node names end in the slot digit: ...nip3)
        on = p > 0.5 * np.max(p)
        # off for at least `hold` samples: no "on" sample in the window behind
        recent = np.convolve(on.astype(float), np.ones(hold + 1), mode="full")[:on.size] > 0
        live = ~recent
        if not np.any(live):
            raise m.MeasureError(f"im3: node {n} is never live in the record")
        live_min = min(live_min, float(np.min(r[n][live])))
    z = z_of(r)
    if_vpp = tone_vpp(t, z, (30e6, 50e6))
    if if_vpp < IM3_LEVEL_VPP:
        raise m.MeasureError(f"im3: the tones reach {if_vpp:.4f} Vpp at the IF, below "
                             f"the {IM3_LEVEL_VPP} Vpp at which the row holds IM3")
    return {
        "if_vpp": if_vpp,
        "im3_dbc": m.im3_dbc(t, z, 30e6, 50e6),
        "node_min_v": live_min,
        "feedthrough_min_v": min(float(np.min(r[n])) for n in nodes),
    }


BENCHES = {"hrr": hrr, "corehrr": corehrr, "conv": conv, "ifbw": ifbw, "im3": im3}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = BENCHES[bench](m.read_raw(os.path.join(folder, f"{bench}.raw")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
