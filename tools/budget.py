#!/usr/bin/env python3
"""Error budget of VREF before trim: the share of each device group's mismatch.

The kit's combined models draw mismatch only where the global switch MC_MM_SWITCH is 1, and
each model scales its draw by a parameter of its own from continuous/models_global.spice
(sw_mm_vth0_<fet model> for a MOSFET's threshold, sw_mm_sky130_fd_pr__res_high_po and
sw_mm_sky130_fd_pr__res_generic_po_head for the body and heads of res_high_po,
sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf and _is for both pnp_05v5 models). For one group,
this bench turns the switch on and sets every other sw_mm_* parameter to 0, so that only that
group's devices draw. The leaves of bgr arrive as extracted netlists with renamed devices, so the
groups go by model name:

    opamp   pfet_01v8_lvt, nfet_01v8, nfet_01v8_lvt   (the op-amp's devices, the start-up's, and
                                                        the mirror's cascodes and their bias)
    mirror  pfet_01v8                                  (the mirror's legs and dummies, and the
                                                        op-amp's and start-up's pfet_01v8)
    res     res_high_po (every width)                  (the core's R1, R2a, R2b, R3 units, the
                                                        op-amp's bias resistor, the start-up's Rs)
    pnp     pnp_05v5 (both sizes)                      (the core's Q1, Q2 and dummies, the start-up's)

The bench prints each group's device count per block as comment lines.

One ngspice process a seed (`.option seed=N`, N = 1 .. 20, as in signoff's mismatch samples):
an operating point of bgr in normal mode at the corner's supply (steered to the working state by
.nodeset, as in the window bench) with all mismatch on, then the same with each group alone
(alterparam and reset keep the seed's draws, so a group's devices draw the same values as in the
all-on point; the all-on points are the vref bench's mismatch samples taken as operating
points: at tt on the extracted leaves, 2026-12-24, the 20 came within 0.05 mV of that bench's 20
transient samples, `signoff sim signoff/thule.toml vref --corner tt`). Seed 1 also runs with
every sw_mm_* at 0, which must give the nominal VREF (one more process with the switch off):
that shows the groups are truly off. At tt the bench took 76 s of one core (2026-12-24).

Prints, in mV, one sigma of VREF over the seeds (sample standard deviation): opamp_mv,
mirror_mv, res_mv, pnp_mv; rss_mv (their root sum square) and all_mv (all mismatch on);
vref_nom_v. Writes budget.csv (VREF of every seed and group) and each seed's deck and log in
its folder.

ngspice starts from the .spiceinit in $SPICE_USERINIT_DIR, which signoff sets for a command
bench as for its own decks (the kit's compatibility mode changes the draws).

As a sign-off command bench it reads $SIGNOFF_HEADER (models, corner, .param vdd) and
$SIGNOFF_NETLIST (the four leaves of bgr) and works in $SIGNOFF_DIR. A failed simulation, a
VREF outside 0.8 to 1.2 V (not the working state), a missing kit parameter or an unreadable
log ends it with exit status 1 and no figure.
"""
import argparse
import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

GROUPS = {
    "opamp": ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
              "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
    "mirror": ("sw_mm_vth0_sky130_fd_pr__pfet_01v8",),
    "res": ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"),
    "pnp": ("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf",
            "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"),
}
# the device models whose mismatch each group's parameters scale
GROUP_MODELS = {
    "opamp": re.compile(r"^sky130_fd_pr__(pfet_01v8_lvt|nfet_01v8|nfet_01v8_lvt)$", re.I),
    "mirror": re.compile(r"^sky130_fd_pr__pfet_01v8$", re.I),
    "res": re.compile(r"^sky130_fd_pr__res_high_po(_\d+p\d+)?$", re.I),
    "pnp": re.compile(r"^sky130_fd_pr__pnp_05v5_W\w+$", re.I),
}
SEEDS = 20
VREF_OK = (0.8, 1.2)  # an operating point outside this is not the working state
NONE_TOL_V = 1e-6     # every sw_mm_* at 0 must give the nominal VREF to within this


class BudgetError(Exception):
    pass


def kit_mismatch_params(path):
    """{name: value} of every sw_mm_* parameter in the kit's models_global.spice; the value is
    None where the kit gives an expression."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    out = {}
    for line in open(path):
        m = re.match(r"^\s*(?:\.param|\+)\s*(sw_mm_\w+)\s*=\s*([^;\s]+)", line, re.I)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = None
    if not out:
        raise BudgetError(f"{path}: no sw_mm_* parameter")
    for g, names in GROUPS.items():
        for n in names:
            if out.get(n) is None:
                raise BudgetError(f"{path}: the {g} group's parameter {n} is missing or not a number")
    return out


def models_global_path(header):
    m = re.search(r"^\.include\s+\"?(\S*models_global\.spice)\"?", header, re.M | re.I)
    if not m:
        raise BudgetError("the header includes no models_global.spice")
    return m.group(1)


def seed_header(header, seed, switch=1):
    """The header with the mismatch switch set and `.option seed` set to the seed."""
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=", header, re.M | re.I):
        raise BudgetError("the header sets no MC_MM_SWITCH")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", f".param MC_MM_SWITCH={switch}", header,
                  flags=re.M | re.I)
    if re.search(r"^\.option\s+seed\s*=", text, re.M | re.I):
        text = re.sub(r"^(\.option\s+seed\s*=\s*)\S+", rf"\g<1>{seed}", text, flags=re.M | re.I)
    else:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


def alter_lines(kit, group):
    """alterparam lines that leave only `group`'s mismatch on (None: all on as the kit sets it;
    "none": all off)."""
    on = set() if group in (None, "none") else set(GROUPS[group])
    out = []
    for name in sorted(kit):
        if group is None:
            if kit[name] is not None:
                out.append(f"alterparam {name}={kit[name]:.6g}")
        else:
            out.append(f"alterparam {name}={kit[name]:.6g}" if name in on else f"alterparam {name}=0")
    return out


def device_models(netlist):
    """{block: {model: count}} of the X devices inside each subcircuit of the netlist."""
    out, cur = {}, None
    for line in netlist.splitlines():
        s = line.split()
        if not s:
            continue
        k = s[0].lower()
        if k == ".subckt":
            cur = s[1]
            out[cur] = {}
        elif k == ".ends":
            cur = None
        elif cur is not None and k.startswith("x"):
            toks = [t for t in s[1:] if "=" not in t]
            if toks:
                model = toks[-1]
                out[cur][model] = out[cur].get(model, 0) + 1
    return out


def group_members(models):
    """{group: {block: count}}; and the devices of no group {model: count}."""
    groups = {g: {} for g in GROUPS}
    other = {}
    for block, counts in models.items():
        for model, n in counts.items():
            hit = [g for g, rx in GROUP_MODELS.items() if rx.match(model)]
            if hit:
                groups[hit[0]][block] = groups[hit[0]].get(block, 0) + n
            elif model.lower().startswith("sky130_fd_pr__"):
                other[model] = other.get(model, 0) + n
    return groups, other


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise BudgetError("fewer than two values for a sigma")
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def rss(values):
    return math.sqrt(sum(v * v for v in values))


def parse_figures(log, names):
    """{name: float} of `name = number` lines; every name must be there, as a number."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BudgetError(f"{m.group(1)}: not a number: {m.group(2)!r}")
    missing = [n for n in names if n not in got]
    if missing:
        raise BudgetError(f"not printed: {', '.join(missing)}")
    return got


BGR = open(os.path.join(ROOT, "cells", "bgr.spice")).read() if os.path.isfile(
    os.path.join(ROOT, "cells", "bgr.spice")) else None

BENCH = """\
Vdd vdd 0 {vdd}
Xdut vdd 0 vref va vg tm ts0 men ibn bgr
* the sequencer's commands held in normal mode, through 1 kohm
Rtm tm 0 1k
Rts0 ts0 0 1k
Rmen men 0 1k
.nodeset v(vref)=1.0 v(xdut.vb)=0.7 v(va)=0.7 v(vg)={vdd-1.25} v(xdut.opp)=0.41 v(xdut.opnt)=0.41 v(xdut.opn)=0.41
"""


def deck(header, netlist, configs, kit):
    """One deck: an operating point for each (name, group) in configs, in order."""
    if BGR is None:
        raise BudgetError("cells/bgr.spice: missing")
    ctl = [".control", "set num_threads=1"]
    for i, (name, group) in enumerate(configs):
        if i:
            ctl += alter_lines(kit, group) + ["reset"]
        elif group is not None:
            raise BudgetError("the first point of a deck runs with the kit's own settings")
        ctl += ["op", "let vb_x = v(vref)", f'echo "vref_{name} = $&vb_x"']
    ctl += [".endc", ".end"]
    return ("* Thule-ref budget: VREF of bgr at one mismatch seed, device groups one at a time\n"
            + header.rstrip("\n") + "\n" + netlist.rstrip("\n") + "\n" + BGR + BENCH
            + "\n".join(ctl) + "\n")


def spiceinit_dir():
    """The folder of ngspice's start-up file, which every run must start from as in signoff's
    own decks (the kit's compatibility mode): signoff gives a command bench that folder in
    SPICE_USERINIT_DIR, which the runs inherit."""
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise BudgetError("SPICE_USERINIT_DIR names no folder with a .spiceinit: ngspice "
                          "would not run as in the sign-off decks")
    return init


def run_deck(folder, name, text, names):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise BudgetError(f"{name}: ngspice exited {p.returncode} (see {name}.log)")
    for bad in ("simulation(s) aborted", "no convergence", "singular matrix", "error"):
        if bad in log.lower():
            raise BudgetError(f"{name}: the log says {bad!r} (see {name}.log)")
    got = parse_figures(log, names)
    for n, v in got.items():
        if not VREF_OK[0] <= v <= VREF_OK[1]:
            raise BudgetError(f"{name}: {n} = {v:.4g} V is not the working state")
    return got


def seed_bench_parser(description, seeds):
    """The arguments of a command bench over mismatch seeds: --out, --header and --netlist
    (default: signoff's SIGNOFF_DIR, _HEADER and _NETLIST) and --seeds."""
    p = argparse.ArgumentParser(description=description)
    p.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    p.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    p.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    p.add_argument("--seeds", type=int, default=seeds)
    return p


def seed_bench_args(p, argv):
    a = p.parse_args(argv)
    if not (a.out and a.header and a.netlist):
        p.error("give --out, --header and --netlist or set SIGNOFF_DIR, _HEADER and _NETLIST")
    if a.seeds < 2:
        p.error("at least two seeds")
    return a


def main(argv=None):
    a = seed_bench_args(seed_bench_parser(__doc__.splitlines()[0], SEEDS), argv)
    os.makedirs(a.out, exist_ok=True)
    try:
        spiceinit_dir()
        header = open(a.header).read()
        netlist = open(a.netlist).read()
        kit = kit_mismatch_params(models_global_path(header))
        groups, other = group_members(device_models(netlist))
        for g in GROUPS:
            if not groups[g]:
                raise BudgetError(f"no device of the {g} group in the netlist")
            print(f"# {g}: " + ", ".join(f"{b} {n}" for b, n in sorted(groups[g].items()))
                  + " devices")
        if other:
            print("# no group (no DC mismatch in the kit, or none drawn): "
                  + ", ".join(f"{m} {n}" for m, n in sorted(other.items())))
        nom = run_deck(a.out, "nominal", deck(seed_header(header, 1, switch=0), netlist,
                                               [("nom", None)], kit), ["vref_nom"])["vref_nom"]
        rows = []
        for seed in range(1, a.seeds + 1):
            configs = [("all", None)] + [(g, g) for g in GROUPS]
            if seed == 1:
                configs.append(("none", "none"))
            names = [f"vref_{c}" for c, _ in configs]
            got = run_deck(a.out, f"seed_{seed}",
                           deck(seed_header(header, seed), netlist, configs, kit), names)
            if seed == 1 and abs(got["vref_none"] - nom) > NONE_TOL_V:
                raise BudgetError(f"with every sw_mm_* at 0 VREF is {got['vref_none']:.6g} V, not "
                                  f"the nominal {nom:.6g} V: the groups are not switched off")
            rows.append([seed] + [got[f"vref_{c}"] for c in ["all"] + list(GROUPS)])
    except (OSError, BudgetError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, "budget.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["seed", "vref_all_v"] + [f"vref_{g}_v" for g in GROUPS])
        w.writerows(rows)
    sig = {g: sigma([r[2 + i] for r in rows]) * 1e3 for i, g in enumerate(GROUPS)}
    s_all = sigma([r[1] for r in rows]) * 1e3
    # per seed, the groups' shifts add up to the all-on shift where the circuit is linear
    resid = max(abs((r[1] - nom) - sum(x - nom for x in r[2:])) for r in rows) * 1e3
    print(f"# largest |all-on shift - sum of the groups' shifts| over the seeds: {resid:.3g} mV")
    print(f"vref_nom_v = {nom:.6g}")
    for g in GROUPS:
        print(f"{g}_mv = {sig[g]:.4g}")
    print(f"rss_mv = {rss(list(sig.values())):.4g}")
    print(f"all_mv = {s_all:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
