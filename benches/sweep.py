"""Large-signal sweep of the MDAC (benches/mdac_sweep.sp) and its fit (model/stage.py).

Groups of three cycles: cycle 0 set A samples vin = x + k1 Vref/2; cycle 1 A amplifies with k1
while B samples R1; cycle 2 B amplifies R1 with k2. So set A is swept over x in +-(3Vref/8 + 45 mV)
(design review R3, R4) at k = -1, 0, +1, and set B over the R1 that A gives it.
"""
import numpy as np

from benches import sim
from model import stage

T = sim.T_CLK
WARMUP_GROUPS = 3            # the bias settles within 9 cycles of the supply ramp
X_SPAN = 3 * stage.VREF / 8 + 0.045


def plan(npoints=5):
    """(vin, k1, k2) per group: k2 keeps set B's x = R1 - k2 Vref/2 inside the swept range."""
    groups = []
    for k1 in (-1, 0, 1):
        for x in np.linspace(-X_SPAN, X_SPAN, npoints):
            r1 = 1.9 * x
            k2 = 0 if abs(r1) <= X_SPAN else int(np.sign(r1))
            groups.append((x + k1 * stage.VREF / 2, k1, k2))
    return groups


def mdac_sources(ph, in_sel_pts, dh, dl, vinp, vinn, vdd):
    """Source lines of an MDAC bench: the clock (first rising edge at T), ph, in_sel, the
    decisions and both comparators' valid, each cycle's level through 50 Ohm, and the input.

    ph, dh, dl: one level a cycle; in_sel_pts: its PWL; vinp, vinn: (time, volts) points.
    A decision is valid from 3 ns after its rising edge; valid is low 0.5 to 3.5 ns.
    """
    vpts = [(0.0, 0.0), (sim.RAMP, vdd)]
    for c in range(1, len(ph)):
        t = c * T
        vpts += [(t + 0.5e-9, vdd), (t + 1.5e-9, 0.0), (t + 3.5e-9, 0.0), (t + 4.5e-9, vdd)]
    return [
        f"Vclk clk_s 0 pulse(0 {vdd} {T} {sim.EDGE} {sim.EDGE} {T / 2 - sim.EDGE} {T})",
        f"Vph ph_s 0 pwl({sim.digital(ph, vdd, delay=0.3e-9)})",
        "Rph ph_s ph_b 50",
        f"Vin in_s 0 pwl({in_sel_pts})",
        "Rin in_s in_b 50",
        f"Vdh dh_s 0 pwl({sim.digital(dh, vdd, delay=3e-9)})",
        "Rdh dh_s dh_b 50",
        f"Vdl dl_s 0 pwl({sim.digital(dl, vdd, delay=3e-9)})",
        "Rdl dl_s dl_b 50",
        f"Vvh vh_s 0 pwl({sim.pwl(vpts)})",
        "Rvh vh_s vh_b 50",
        "Rvl vh_s vl_b 50",
        f"Vinp vinp_s 0 pwl({sim.pwl(sim.dedupe(vinp))})",
        f"Vinn vinn_s 0 pwl({sim.pwl(sim.dedupe(vinn))})",
    ]


def stimuli(groups, vdd):
    """The bench's sources: input, ph, in_sel and the comparator decisions, with real edges."""
    warm = [(0.0, 0, 0)] * WARMUP_GROUPS
    allg = warm + list(groups)
    ncyc = 3 * len(allg)
    ph = [0, 1, 0] * len(allg)
    in_sel = []                      # sampled by clkgen in the gap: high for each group's cycle 0
    for c in range(ncyc):
        in_sel.append(1 if c % 3 == 0 else 0)
    # in_sel changes at falling edges: high from mid-cycle 2 of the group before to mid-cycle 0
    in_sel_pts = sim.digital(in_sel[1:] + [1], vdd, t0=0.5 * T, start=1)
    # decisions: D for cycle c is valid from 3 ns after its rising edge; valid low 0.5..3.5 ns
    dh, dl = [], []
    for vin, k1, k2 in allg:
        for k in (0, k1, k2):
            dh.append(1 if k == 1 else 0)
            dl.append(0 if k == -1 else 1)
    vinp, vinn = [(0.0, 0.0), (sim.RAMP, 0.55)], [(0.0, 0.0), (sim.RAMP, 0.55)]
    for g, (vin, _, _) in enumerate(allg):
        t = (3 * g - 1.5) * T if g else 0.0            # change in the middle of the cycle before
        t = max(t, 2 * sim.RAMP)
        vinp += [(t, vinp[-1][1]), (t + sim.EDGE, 0.55 + vin / 2)]
        vinn += [(t, vinn[-1][1]), (t + sim.EDGE, 0.55 - vin / 2)]
    lines = mdac_sources(ph, in_sel_pts, dh, dl, vinp, vinn, vdd)
    tstop = ncyc * T + 2e-9
    return sim.source_text(lines), tstop, len(warm)


def samples(groups, nwarm, wave):
    """(set, x, k, residue) of every amplification, read at the sample instants."""
    rows = []
    for g, (vin, k1, k2) in enumerate(groups):
        base = 3 * (g + nwarm)
        r1 = float(sim.at((wave["time"], wave["outd"]), (base + 2) * T)[0])
        r2 = float(sim.at((wave["time"], wave["outd"]), (base + 3) * T)[0])
        rows.append(("A", vin - k1 * stage.VREF / 2, k1, r1))
        rows.append(("B", r1 - k2 * stage.VREF / 2, k2, r2))
    return rows


def run_sweep(npoints=5, folder=".", stop=None):
    """Runs the sweep in $SIGNOFF_DIR/folder; returns the samples and the fit of each set."""
    name, vdd = sim.corner()
    groups = plan(npoints)
    text, tstop, nwarm = stimuli(groups, vdd)
    out = sim.Path(sim.env("SIGNOFF_DIR")) / folder
    out.mkdir(exist_ok=True)
    (out / "stimuli.spice").write_text(text)
    deck = sim.write_deck("mdac_sweep.sp", f"{folder}/mdac_sweep.sp", {"TSTOP": f"{tstop:.6e}"})
    sim.run(deck, stop=stop)
    wave = sim.read_wrdata(deck.parent / "sweep.dat", ["outd", "outc"])
    rows = samples(groups, nwarm, wave)
    return rows, stage.fit_sets(rows)
