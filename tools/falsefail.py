#!/usr/bin/env python3
"""The falsefail bench: the false-fail rate of the self-test over 10,000 Monte Carlo draws of
the real-number model at one corner.

At the corner (a sign-off command bench; the row sets the supply, 1.62 V) it
  1. fits the model's nominal parameters exactly as the model bench does (tools/model.py:
     the dc, window and tran decks on the cells that sign-off hands it);
  2. runs benches/window.sp on 20 mismatch samples of the same corner: copies of the corner's
     header with MC_MM_SWITCH = 1 and `.option seed = k`, k = 1 .. 20, as sign-off's own
     sample headers are made; from them, the sample standard deviation of VREF, VA and VG and
     of each of the six comparators' actual trip points;
  3. draws 10,000 parts (Python's random, seed DRAW_SEED): each node's value and each trip
     point drawn from a normal distribution with its measured sigma about the nominal, every
     quantity independently;
  4. runs every draw through one whole self-test of the real sequencer (rtl/thule_seq.sv) with
     the model (model/tb_model.sv, one Icarus run over the file of draws, each draw from a new
     power-up and reset), and counts the draws whose PASS reads fail.
Prints: rate_pct (draws read as fail, %), draws, fails, margin_min_mv (the model's least window
margin over the draws, normal mode), margin_nom_mv and pass_nom (the nominal part's), sigma_vref_mv,
sigma_va_mv, sigma_vg_mv and sigma_trip_<edge>_mv (the 20 samples' spreads). Exits non-zero,
printing no figure, when a simulation fails or an input can't be read.
Standard library only.
"""
import os
import random
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model as mdl  # noqa: E402

SEEDS = range(1, 21)
DRAWS = 10000
DRAW_SEED = 1
# order of a draw's nine numbers, as model/tb_model.sv reads them
DRAW_ORDER = ("vref", "va", "vg", "r_lo", "r_hi", "a_lo", "a_hi", "g_lo", "g_hi")


def sample_header(header, seed):
    """The corner's header as a mismatch sample: MC_MM_SWITCH = 1 and `.option seed = seed`.
    A header without either line fails."""
    h, n1 = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", header,
                    flags=re.M | re.I)
    h, n2 = re.subn(r"^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", h, flags=re.M | re.I)
    if n1 != 1 or n2 != 1:
        raise mdl.ModelError("the header has no single '.param MC_MM_SWITCH' and '.option seed' line")
    return f"* mismatch sample {seed}\n" + h


def sigmas(samples):
    """{quantity: sample standard deviation} over samples [{quantity: value}]; every sample
    must hold every quantity, and there must be at least two."""
    if len(samples) < 2:
        raise mdl.ModelError("fewer than two samples")
    keys = list(samples[0])
    for s in samples:
        if list(s) != keys:
            raise mdl.ModelError("samples with different quantities")
    return {k: statistics.stdev([s[k] for s in samples]) for k in keys}


def make_draws(sig, n, seed):
    """n draws of the nine deviations (DRAW_ORDER) from independent normals of sigmas sig."""
    missing = [k for k in DRAW_ORDER if k not in sig]
    if missing:
        raise mdl.ModelError(f"no sigma for {', '.join(missing)}")
    rng = random.Random(seed)
    return [[rng.gauss(0.0, sig[k]) for k in DRAW_ORDER] for _ in range(n)]


def count(draws):
    """(fails, rate_pct, least margin) over [(pass, margin_v)]."""
    if not draws:
        raise mdl.ModelError("no draws")
    fails = sum(1 for p, _ in draws if p != 1)
    return fails, 100.0 * fails / len(draws), min(m for _, m in draws)


def main():
    try:
        c = mdl.Corner()
        params, _, _, _, _, _, _ = mdl.nominal_fit(c, c.dir)
        pfile = os.path.join(c.dir, "model_params.txt")
        mdl.write_params(pfile, params, mdl.params_head(c, ["The nominal fit of the falsefail bench."]))
        kfrac = {e: params[f"k_{e}"] for e in mdl.EDGES}
        samples = []
        for k in SEEDS:
            folder = os.path.join(c.dir, f"seed_{k}")
            os.makedirs(folder, exist_ok=True)
            mdl.run_ngspice(folder, "window", mdl.window_deck(sample_header(c.header, k), c.netlist, kfrac))
            nodes, trips = mdl.read_window(os.path.join(folder, "window.txt"), kfrac, c.vdd)
            samples.append({**nodes, **trips})
        sig = sigmas(samples)
        draws = make_draws(sig, DRAWS, DRAW_SEED)
        dfile = os.path.join(c.dir, "draws.txt")
        with open(dfile, "w") as f:
            for d in draws:
                f.write(" ".join(f"{x:.6e}" for x in d) + "\n")
        lines = mdl.run_icarus(c.dir, pfile, c.vdd, c.temp, selftest=True, draws=dfile)
        _, _, nom, res = mdl.parse_icarus(lines)
        if nom is None:
            raise mdl.ModelError("Icarus: the nominal part's self-test is missing")
        if len(res) != DRAWS:
            raise mdl.ModelError(f"Icarus gave {len(res)} verdicts for {DRAWS} draws")
        fails, rate, mmin = count(res)
    except mdl.ModelError as e:
        print(f"falsefail: {e}", file=sys.stderr)
        return 1
    print(f"# cells: {c.sources}")
    print(f"# {DRAWS} draws at {c.vdd:g} V, {c.temp:g} C: sigmas from mismatch seeds "
          f"{SEEDS[0]} to {SEEDS[-1]} of the transistors, every quantity drawn independently")
    print(f"rate_pct = {rate:.4g}")
    print(f"draws = {len(res)}")
    print(f"fails = {fails}")
    print(f"margin_min_mv = {mmin * 1e3:.4g}")
    print(f"margin_nom_mv = {nom[2] * 1e3:.4g}")
    print(f"pass_nom = {nom[0]}")
    for k in ("vref", "va", "vg"):
        print(f"sigma_{k}_mv = {sig[k] * 1e3:.4g}")
    for e in mdl.EDGES:
        print(f"sigma_trip_{e}_mv = {sig[e] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
