#!/usr/bin/env python3
"""The start-up's release point against the core's own turn-over (benches/release.sp).

Reads the bench's three tables (release_m40.dat, release_27.dat, release_105.dat: per mirror-gate
voltage, VREF of the core alone, OPNT - OPP with the start-up, OPNT - OPP of the core alone and
the clamp's current) and prints per temperature, as fractions of the leg current at the working
point (VREF / VREF there):
    release_frac_T  = where the injection falls under 1% of its largest value,
    turnover_frac_T = where the core's own error first exceeds +1 mV (its own drive upward),
    min_drive_mv_T  = the least OPNT - OPP with the start-up under 90% of the working current
                      (positive: no current there at which the core could rest).
With --png it draws the three sweeps. Exits non-zero on a missing or garbled table, or a sweep
with no working point."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

TEMPS = (("m40", -40), ("27", 27), ("105", 105))
TURN_V = 1e-3      # the core's own error counts as a drive from +1 mV
RELEASE_REL = 0.01  # the injection counts as ended under 1% of its largest value


def crossing(x, y, level, rising):
    """First x (linear interpolation) where y crosses level in the given direction, or None."""
    for i in range(1, len(y)):
        a, b = y[i - 1] - level, y[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return x[i - 1] + (x[i] - x[i - 1]) * (-a) / (b - a)
    return None


NOISE_V = 1e-6   # VREF may fall this much between points and still count as rising


def analyse(vref, drive, dcore, imx):
    """Fractions of the working-point current; the lists run from the core off to past its
    working point (rising VREF)."""
    if not (len(vref) == len(drive) == len(dcore) == len(imx)) or len(vref) < 3:
        raise MeasureError("columns of unequal length or too short")
    # from the least VREF on (with the core off, leakage moves VREF by a few hundred nV)
    i0 = vref.index(min(vref))
    vref, drive, dcore, imx = vref[i0:], drive[i0:], dcore[i0:], imx[i0:]
    # leakage with the core off (the cascodes' off current) wanders by picovolts to nanovolts;
    # a fall of more than NOISE_V is a sweep that does not run the core up
    if any(b < a - NOISE_V for a, b in zip(vref, vref[1:])):
        raise MeasureError("VREF does not rise along the sweep")
    # the working point: the core's own error falls through zero, after it has risen above 1 mV
    i_on = next((i for i, d in enumerate(dcore) if d > TURN_V), None)
    if i_on is None:
        raise MeasureError("the core's own error never exceeds +1 mV: no working point")
    v_nom = crossing(vref[i_on:], dcore[i_on:], 0.0, rising=False)
    if v_nom is None or v_nom <= 0:
        raise MeasureError("the core's own error does not fall through zero: no working point")
    v_turn = crossing(vref, dcore, TURN_V, rising=True)
    peak = max(imx)
    if peak <= 0:
        raise MeasureError("no injection anywhere in the sweep")
    i_pk = imx.index(peak)
    v_rel = crossing(vref[i_pk:], imx[i_pk:], RELEASE_REL * peak, rising=False)
    if v_rel is None:
        raise MeasureError("the injection does not end in the sweep")
    below = [d for v, d in zip(vref, drive) if v < v_nom * 0.9]
    return {"release_frac": v_rel / v_nom, "turnover_frac": v_turn / v_nom,
            "min_drive_mv": min(below) * 1e3, "vref_nom": v_nom}


def load(path):
    vg, (vref, drive, dcore, imx) = read_wrdata(path, 4)
    # the sweep runs VG downwards (VREF rising); keep that order
    return vg, vref, drive, dcore, imx


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default="build/blocks")
    ap.add_argument("--png")
    a = ap.parse_args(argv)
    res = {}
    try:
        for tag, t in TEMPS:
            vg, vref, drive, dcore, imx = load(os.path.join(a.dir, f"release_{tag}.dat"))
            r = analyse(vref, drive, dcore, imx)
            res[t] = (r, vref, drive, dcore, imx)
            print(f"release_frac_{tag} = {r['release_frac']:.4f}")
            print(f"turnover_frac_{tag} = {r['turnover_frac']:.4f}")
            print(f"min_drive_mv_{tag} = {r['min_drive_mv']:.4g}")
    except MeasureError as e:
        print(f"release: {e}", file=sys.stderr)
        return 1
    if a.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
        for t, (r, vref, drive, dcore, imx) in res.items():
            x = [v / r["vref_nom"] * 100 for v in vref]
            l, = ax1.plot(x, [i * 1e9 for i in imx], label=f"{t} C")
            ax1.axvline(r["release_frac"] * 100, color=l.get_color(), ls=":")
            ax2.plot(x, [d * 1e3 for d in drive], color=l.get_color(), label=f"{t} C, with start-up")
            ax2.plot(x, [d * 1e3 for d in dcore], color=l.get_color(), ls="--", label=f"{t} C, core alone")
            ax2.axvline(r["turnover_frac"] * 100, color=l.get_color(), ls=":")
        ax1.set_ylabel("injection (clamp current), nA")
        ax1.legend(fontsize=8)
        ax2.set_ylabel("OPNT - OPP, mV")
        ax2.set_xlabel("leg current, % of its working value")
        ax2.set_xlim(0, 120)
        ax2.set_ylim(-40, 80)
        ax2.axhline(0, color="k", lw=0.5)
        ax2.legend(fontsize=7, ncol=2)
        ax1.set_title("Start-up release against the core's turn-over (tt, 1.8 V, schematic)")
        fig.tight_layout()
        fig.savefig(a.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
