#!/usr/bin/env python3
"""VREF's spread before trim over 100 fixed mismatch seeds at one corner (design review R17).

One ngspice process a seed (`.option seed=N`, N = 1 .. 100, MC_MM_SWITCH = 1 so that every
device draws its mismatch): an operating point of bgr in normal mode at the corner's supply and
temperature, steered to the working state by .nodeset. The deck, the seed's header and the log's
reading are tools/budget.py's (its all-on point, which at tt on the extracted leaves came within
0.05 mV of the vref bench's transient samples); so is the check of the working state: a VREF
outside 0.8 to 1.2 V ends the bench.

Prints, as `name = number` lines:

    vref_mean_v      mean VREF over the seeds (V)
    vref_sigma_mv    its sample standard deviation (n - 1, mV)
    vref_3sigma_mv   |vref_mean_v - 1.000 V| + 3 vref_sigma_mv (mV): the part of the
                     specification's +/- 60 mV before trim that the mismatch and the corner take
    vref_min_v, vref_max_v   the extreme seeds
    seeds            how many seeds ran

and writes vref_seeds.csv (seed, VREF) and each seed's deck and log in its folder.

The seeds run side by side in a pool of --jobs ngspice processes (default 4; the environment's
VREF_SEEDS_JOBS sets another default), each with num_threads = 1: at tt on the extracted leaves
100 seeds took about 35 s with 4 processes (docs/ci-budget.md).

As a sign-off command bench it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the four leaves of
bgr) and works in $SIGNOFF_DIR; ngspice starts from the .spiceinit in $SPICE_USERINIT_DIR as in
signoff's own decks. A failed simulation, a seed outside the working state, a missing or
unreadable log ends it with exit status 1 and no figure.
"""
import concurrent.futures
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402

SEEDS = 100
JOBS = 4
VREF_TARGET_V = 1.0


def spread(values):
    """(mean V, sigma mV, |mean - 1 V| + 3 sigma in mV) of VREF values in volts."""
    if len(values) < 2:
        raise budget.BudgetError("fewer than two seeds for a spread")
    mean = sum(values) / len(values)
    s_mv = budget.sigma(values) * 1e3
    return mean, s_mv, abs(mean - VREF_TARGET_V) * 1e3 + 3 * s_mv


def run_seed(folder, header, netlist, seed):
    """VREF (V) of bgr's operating point at one mismatch seed, every device's mismatch on."""
    text = budget.deck(budget.seed_header(header, seed), netlist, [("all", None)], {})
    return budget.run_deck(folder, f"seed_{seed}", text, ["vref_all"])["vref_all"]


def run_seeds(folder, header, netlist, seeds, jobs):
    """{seed: VREF} of seeds 1 .. seeds, jobs processes at a time; the first failure ends all."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(run_seed, folder, header, netlist, s): s
                for s in range(1, seeds + 1)}
        out = {}
        for f in concurrent.futures.as_completed(futs):
            try:
                out[futs[f]] = f.result()
            except budget.BudgetError:
                for g in futs:
                    g.cancel()
                raise
    return out


def main(argv=None):
    p = budget.seed_bench_parser(__doc__.splitlines()[0], SEEDS)
    p.add_argument("--jobs", type=int, default=int(os.environ.get("VREF_SEEDS_JOBS", JOBS)))
    a = budget.seed_bench_args(p, argv)
    if a.jobs < 1:
        p.error("at least one job")
    os.makedirs(a.out, exist_ok=True)
    try:
        budget.spiceinit_dir()
        header = open(a.header).read()
        netlist = open(a.netlist).read()
        vref = run_seeds(a.out, header, netlist, a.seeds, a.jobs)
        mean, s_mv, three = spread([vref[s] for s in sorted(vref)])
    except (OSError, budget.BudgetError) as e:
        print(f"vref_seeds: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, "vref_seeds.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["seed", "vref_v"])
        w.writerows([s, f"{vref[s]:.9g}"] for s in sorted(vref))
    print(f"seeds = {len(vref)}")
    print(f"vref_mean_v = {mean:.6g}")
    print(f"vref_sigma_mv = {s_mv:.4g}")
    print(f"vref_3sigma_mv = {three:.4g}")
    print(f"vref_min_v = {min(vref.values()):.6g}")
    print(f"vref_max_v = {max(vref.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
