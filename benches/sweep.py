"""MDAC large-signal sweep and its fit."""
import numpy as np

from benches import sim
from model import stage

T = sim.T_CLK

# Each group is a short conversion: set A samples vin = x1 + k1 Vref/2 in cycle 0, then A, B, A,
# B, A amplify with decisions taken from the expected residue. Ending on A, as a conversion ends
# with cycle 13, lets every set start each sample from the charge it holds in the converter.
X_SPAN = 3 * stage.VREF / 8 + 0.045         # largest |x| at k = 0
X_FULL = stage.VREF / 2                     # largest |x| at k = +-1 (full scale)
RESIDUE_CYCLES = 5
GROUPS = 7
# cycle-1 (x1, k1) of the measured groups: signs alternate so that the charge a set holds varies.
# The last group is always LAST, whose later cycles give set B its point at the middle level.
CYCLE1 = [(X_FULL, 1), (-X_SPAN, 0), (0.09, 1), (-X_FULL, -1), (X_SPAN, 0), (-0.09, -1),
          (-0.12, 0), (0.17, 1)]
LAST = (0.12, 0)
# the bias settles within 9 cycles: three idle cycles, then one group whose points only give the
# next group its held charges
WARMUP = [(0.0, [0, 0]), (0.15, None)]
GAIN_GUESS = 1.88
# differential residue beyond which a point is left out of the fit: the amplifier's linear swing
# at ss is +-0.245 V a side (first-cut DC sweep)
LINEAR_SWING = 0.49


def chain(x1, k1, n=RESIDUE_CYCLES):
    """Decisions k1..kn of a group, each later one taken from the expected residue."""
    ks, v = [k1], GAIN_GUESS * x1
    for _ in range(1, n):
        k = stage.decide(v)
        ks.append(k)
        v = GAIN_GUESS * (v - k * stage.VREF / 2)
    return ks


def plan(ngroups=GROUPS):
    """(vin, [k1..k5]) of each measured group."""
    if not 3 <= ngroups <= len(CYCLE1) + 1:
        raise ValueError(f"{ngroups} groups: the sweep has 3 to {len(CYCLE1) + 1}")
    return [(x + k * stage.VREF / 2, chain(x, k)) for x, k in CYCLE1[:ngroups - 1] + [LAST]]


def warmup():
    """The groups ahead of the measured ones, with their decisions."""
    return [(vin, ks if ks is not None else chain(vin, 0)) for vin, ks in WARMUP]


def mdac_sources(ph, in_sel_pts, dh, dl, vinp, vinn, vdd, period=T):
    """Source lines of an MDAC bench: the clock (first rising edge at one period), ph, in_sel,
    the decisions and both comparators' valid, each cycle's level through 50 Ohm, and the input.

    ph, dh, dl: one level a cycle; in_sel_pts: its PWL; vinp, vinn: (time, volts) points.
    A decision is valid from 3 ns after its rising edge; valid is low 0.5 to 3.5 ns.
    """
    vpts = [(0.0, 0.0), (sim.RAMP, vdd)]
    for c in range(1, len(ph)):
        t = c * period
        vpts += sim.edge(t + 0.5e-9, vdd, 0.0) + sim.edge(t + 3.5e-9, 0.0, vdd)
    return sim.clock(period, period) + [
        f"Vph ph_s 0 pwl({sim.digital(ph, vdd, period=period, delay=0.3e-9)})",
        "Rph ph_s ph_b 50",
        f"Vin in_s 0 pwl({in_sel_pts})",
        "Rin in_s in_b 50",
        f"Vdh dh_s 0 pwl({sim.digital(dh, vdd, period=period, delay=3e-9)})",
        "Rdh dh_s dh_b 50",
        f"Vdl dl_s 0 pwl({sim.digital(dl, vdd, period=period, delay=3e-9)})",
        "Rdl dl_s dl_b 50",
        f"Vvh vh_s 0 pwl({sim.pwl(vpts)})",
        "Rvh vh_s vh_b 50",
        "Rvl vh_s vl_b 50",
        f"Vinp vinp_s 0 pwl({sim.pwl(sim.dedupe(vinp))})",
        f"Vinn vinn_s 0 pwl({sim.pwl(sim.dedupe(vinn))})",
    ]


def starts(groups):
    """The cycle at which each group's cycle 0 begins."""
    out, c = [], 0
    for _, ks in groups:
        out.append(c)
        c += len(ks) + 1
    return out, c


def stimuli(groups, vdd, period=T):
    """The bench's sources for the warm-up and the groups; returns (text, tstop, all groups)."""
    allg = warmup() + list(groups)
    first, ncyc = starts(allg)
    ph, in_sel, dh, dl = [], [], [], []
    for _, ks in allg:
        for c, k in enumerate([0] + ks):
            ph.append(c % 2)
            in_sel.append(int(c == 0))
            dh.append(1 if k == 1 else 0)
            dl.append(0 if k == -1 else 1)
    # in_sel changes at falling edges: high from mid-cycle before each cycle 0 to mid-cycle 0
    in_sel_pts = sim.digital(in_sel[1:] + [1], vdd, t0=0.5 * period, period=period, start=1)
    vinp, vinn = [(0.0, 0.0), (sim.RAMP, 0.55)], [(0.0, 0.0), (sim.RAMP, 0.55)]
    for g, (vin, _) in enumerate(allg):
        # change in the middle of the cycle before, while set A amplifies
        t = max((first[g] - 0.5) * period, 2 * sim.RAMP)
        vinp += sim.edge(t, vinp[-1][1], 0.55 + vin / 2)
        vinn += sim.edge(t, vinn[-1][1], 0.55 - vin / 2)
    lines = mdac_sources(ph, in_sel_pts, dh, dl, vinp, vinn, vdd, period)
    tstop = ncyc * period + 2e-9
    return sim.source_text(lines), tstop, allg


def amplifications(allg, residues):
    """Points of the fit from the residues that each group's cycles gave, with the charge each
    set held, kept as model/puck_adc.sv keeps it.

    residues: one list R1..Rn a group. Returns (set, x, k, vres, cycle, prior) per amplification
    of every group; prior is the charge that set A held entering cycle 1, and for a later cycle
    the charge the amplifying set held when it began to sample.
    """
    held, prior = {"A": 0.0, "B": 0.0}, {"A": 0.0, "B": 0.0}
    rows = []
    for (vin, ks), rs in zip(allg, residues):
        if len(rs) != len(ks):
            raise ValueError(f"{len(rs)} residues for {len(ks)} decisions")
        v = vin
        for cycle, (k, r) in enumerate(zip(ks, rs), start=1):
            amp, smp = ("A", "B") if cycle % 2 else ("B", "A")
            before = held["A"] if cycle == 1 else prior[amp]
            rows.append((amp, v - k * stage.VREF / 2, k, r, cycle, before))
            held[amp] = (r + k * stage.VREF) / 2
            prior[smp] = held[smp]
            held[smp] = r
            v = r
    return rows


def samples(allg, wave, period=T):
    """Every amplification (set, x, k, residue, cycle, prior), residues read at the sample
    instants, warm-up included."""
    first, _ = starts(allg)
    residues = []
    for g, (_, ks) in enumerate(allg):
        t = (first[g] + 2 + np.arange(len(ks))) * period
        residues.append([float(v) for v in sim.at((wave["time"], wave["outd"]), t)])
    return amplifications(allg, residues)


def measured(rows, nwarm_points):
    """The rows of the measured groups that lie inside the linear swing, and the count left out."""
    rows = rows[nwarm_points:]
    inside = [r for r in rows if abs(r[3]) <= LINEAR_SWING]
    return inside, len(rows) - len(inside)


def run_sweep(ngroups=GROUPS, folder=".", stop=None, period=T):
    """Runs the sweep in $SIGNOFF_DIR/folder; returns the measured rows and the fit of each set.

    Each set's fit holds beta1, beta3, eps and c (model/stage.py, fit_sweep), and the memory,
    cycle-1 and residual keys described there. period: the clock period (design review R8 runs
    the sweep with it doubled).
    """
    name, vdd = sim.corner()
    groups = plan(ngroups)
    text, tstop, allg = stimuli(groups, vdd, period)
    out = sim.Path(sim.env("SIGNOFF_DIR")) / folder
    out.mkdir(exist_ok=True)
    (out / "stimuli.spice").write_text(text)
    deck = sim.write_deck("mdac_sweep.sp", f"{folder}/mdac_sweep.sp", {"TSTOP": f"{tstop:.6e}"})
    sim.run(deck, stop=stop)
    wave = sim.read_wrdata(deck.parent / "sweep.dat", ["outd", "outc"])
    return fit(allg, wave, period)


def fit(allg, wave, period=T):
    """(rows, fits) of a finished sweep."""
    rows = samples(allg, wave, period)
    nwarm = sum(len(ks) for _, ks in warmup())
    inside, left_out = measured(rows, nwarm)
    fits = stage.fit_sweep(inside)
    for f in fits.values():
        f["left_out"] = left_out
    return rows[nwarm:], fits
