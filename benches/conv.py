"""conv bench: the whole converter converts an eight-level DC staircase."""
import numpy as np

from benches import sim, sweep
from model import stage

T = sim.T_CLK
# Eight input codes (code centres) in two runs of four, run side by side. Each level lies on the
# other side of mid-scale from the one before (design review R2), and every second level has D1
# shifted. The shifted levels sit where the shifted decision points move D1.
RUNS = [[(62, False), (962, True), (338, False), (686, True)],
        [(819, False), (205, True), (573, False), (461, True)]]
LEVELS = [level for run in RUNS for level in run]
# rst_n rises at a falling edge 3.0 us after the supply ramp, past the output common mode's
# start-up (2.43 us at ff); the first level converted before it read 3 mV off the model at ff.
RESET_CYCLES = 10.5
FIRST_CYCLE0 = 11           # the rising edge that starts the first level's conversion
NCYC = stage.N_DECISIONS    # cycles per conversion


def level_volts(code):
    return (code - 512) * stage.LSB


def stimuli(vdd, levels):
    """Sources of one run: the levels, then the next conversion's cycle 0, which closes D14."""
    convs = list(levels) + [(512, False)]
    t_conv = [(FIRST_CYCLE0 + NCYC * c) * T for c in range(len(convs))]
    vinp, vinn, sh = ([(0.0, 0.0), (sim.RAMP, 0.55)], [(0.0, 0.0), (sim.RAMP, 0.55)],
                      [(0.0, 0.0)])
    for c, (code, shifted) in enumerate(convs):
        t = t_conv[c] - (NCYC / 2) * T if c else 2 * sim.RAMP   # inputs and sh_req: mid-conversion
        v = level_volts(code)
        vinp += sim.edge(t, vinp[-1][1], 0.55 + v / 2)
        vinn += sim.edge(t, vinn[-1][1], 0.55 - v / 2)
        sh += sim.edge(t, sh[-1][1], vdd if shifted else 0.0)
    fix = sim.dedupe
    t_rst = RESET_CYCLES * T
    lines = sim.clock(T) + [
        f"Vrst rst_s 0 pwl({sim.pwl([(0.0, 0.0)] + sim.edge(t_rst, 0.0, vdd))})",
        f"Vsh sh_s 0 pwl({sim.pwl(fix(sh))})",
        f"Vinp vinp_s 0 pwl({sim.pwl(fix(vinp))})",
        f"Vinn vinn_s 0 pwl({sim.pwl(fix(vinn))})",
    ]
    tstop = t_conv[-1] + 0.5 * T + 10e-9
    return sim.source_text(lines), tstop, convs, t_conv


def falling_edges(t_start):
    """The falling clk edges at which D1..D14 of the conversion at t_start are captured."""
    return t_start + (np.arange(1, NCYC + 1) + 0.5) * T      # cycles 1..13, then next cycle 0


def logic_at(wave, name, times, vdd):
    """A logic waveform's level (True above vdd/2) at the given times."""
    return sim.at((wave["time"], wave[name]), times) > vdd / 2


def decisions(wave, t_start, vdd):
    """D1..D14 of the conversion starting at t_start, from dh/dl at the falling edges."""
    t_fall = falling_edges(t_start)
    dh, dl, first = (logic_at(wave, name, t_fall, vdd) for name in ("dh", "dl", "first"))
    if not first[0] or first[1:].any():
        raise sim.SimError(f"`first` is not high in cycle 1 alone of the conversion at "
                           f"{t_start * 1e6:.3f} us: {first.astype(int).tolist()}")
    d = []
    for h, lo in zip(dh, dl):
        if h and not lo:
            raise sim.SimError("comparator H above and L below at once")
        d.append(1 if h else (-1 if not lo else 0))
    return d


def read_run(folder):
    """Waveforms of one staircase run."""
    return sim.read_wrdata(sim.Path(folder) / "staircase.dat", ["outd", "dh", "dl", "first", "sh"])


def stream_lines(wave, t_start, vdd):
    """The conversion at t_start as stream lines 'dh dl first sh', one per falling clk edge.

    `sh` falls at the very edge that captures D1, so it is read 2 ns before that edge, where a
    flip-flop on that edge sees it.
    """
    d = decisions(wave, t_start, vdd)
    sh = logic_at(wave, "sh", falling_edges(t_start)[0] - 2e-9, vdd)[0]
    return [f"{int(k == 1)} {int(k != -1)} {int(i == 0)} {int(sh) if i == 0 else 0}"
            for i, k in enumerate(d)]


def residues_of(wave, t_start):
    """R1..R13: the output at the sample instants ending cycles 1..13."""
    return sim.at((wave["time"], wave["outd"]), t_start + np.arange(2, NCYC + 1) * T)


def run_staircase(vdd, levels, folder, stop=None):
    """Writes and runs one staircase run; returns (convs, t_conv, deck)."""
    text, tstop, convs, t_conv = stimuli(vdd, levels)
    out = sim.Path(sim.env("SIGNOFF_DIR")) / folder
    out.mkdir(exist_ok=True)
    (out / "stimuli.spice").write_text(text)
    deck = sim.write_deck("staircase.sp", f"{folder}/staircase.sp", {"TSTOP": f"{tstop:.6e}"})
    sim.run(deck, stop=stop)
    return convs, t_conv, deck


def model_stage(fits):
    """The stage model's residue without the history terms, (v, k, cycle) -> residue, as
    stage.convert takes it: set A amplifies in the odd cycles, cycle 1 with its own gain and
    offset."""
    def residue(v, k, cycle):
        row = ("A" if cycle % 2 else "B", v - k * stage.VREF / 2, k, None, cycle, 0.0)
        return stage.sweep_residue(fits, row)
    return residue


def model_residues(fits, levels, residues, count=3):
    """The model's first count residues of each conversion of a run, fed the transistors' own
    input, decisions and residues, with the sets' charges carried from conversion to conversion.

    levels: (vin, D1..D13) of each conversion in order; residues: R1..R13 of each.
    """
    rows = sweep.amplifications(levels, residues)
    per = NCYC - 1
    if len(rows) != per * len(levels):
        raise sim.SimError(f"{len(rows)} amplifications for {len(levels)} conversions")
    return [[stage.sweep_residue(fits, row) for row in rows[c * per:c * per + count]]
            for c in range(len(levels))]


def analyse(fits, stairs, vdd):
    """Figures of the staircase runs against the fitted stage model; returns the lines to print.

    stairs: (convs, t_conv, deck) of each run, whose folder holds staircase.dat. Each residue is
    compared with the model fed the transistors' own input, decision and previous charges
    (stage.sweep_residue, with the charges kept as in sweep.amplifications).
    """
    out = []
    beta1 = (fits["A"]["beta1"] + fits["B"]["beta1"]) / 2
    eta1, eta3 = stage.inverse(beta1, fits["A"]["beta3"])
    stage_of = model_stage(fits)

    err_ideal, err_model, err_r1, err_r3 = [], [], [], []
    for convs, t_conv, deck in stairs:
        wave = read_run(deck.parent)
        levels, residues, found = [], [], []
        for c in range(len(convs) - 1):
            code_in, shifted = convs[c]
            vin = level_volts(code_in)
            d = decisions(wave, t_conv[c], vdd)
            r = [float(v) for v in residues_of(wave, t_conv[c])]
            levels.append((vin, d[:NCYC - 1]))
            residues.append(r)
            found.append((vin, shifted, d, r))
        modelled = model_residues(fits, levels, residues)
        for c, ((vin, shifted, d, r), r_mod) in enumerate(zip(found, modelled)):
            code_tr = stage.to_code(stage.rebuild(d, eta1, eta3))
            d_mod, _ = stage.convert(vin, stage_of, shifted)
            code_mod = stage.to_code(stage.rebuild(d_mod, eta1, eta3))
            err_ideal.append(code_tr - stage.ideal_code(vin))
            err_model.append(code_tr - code_mod)
            err_r1.append(1e3 * (r[0] - r_mod[0]))
            err_r3.extend(1e3 * (r[i] - r_mod[i]) for i in range(3))
            out.append(f"# {deck.parent.name} level {c}: vin {vin * 1e3:+.2f} mV "
                       f"shifted: {int(shifted)} D: {d} code {code_tr} "
                       f"ideal {stage.ideal_code(vin)} model {code_mod} "
                       f"R1..3 {np.round(1e3 * np.array(r[:3]), 2).tolist()} mV "
                       f"model {np.round(1e3 * np.array(r_mod), 2).tolist()} mV")
    if len(err_ideal) != len(LEVELS):
        raise sim.SimError(f"{len(err_ideal)} levels converted, not {len(LEVELS)}")
    out.append(f"# eta1 {eta1:.6f} eta3 {eta3:.6f} (from beta1 {beta1:.6f}, "
               f"beta3 {fits['A']['beta3']:.6f}); memory {fits['A']['mu']:.3e}, "
               f"vin memory {fits['A']['mu_in']:.3e}, cycle-1 gain {fits['A']['cycle1_gain']:.3e}")
    out.append(f"max_err_lsb = {stage.worst(err_ideal):.3f}")
    out.append(f"code_err_lsb = {stage.worst(err_model):.3f}")
    out.append(f"resid_err_mv = {stage.worst(err_r1):.4f}")
    out.append(f"resid3_err_mv = {stage.worst(err_r3):.4f}")
    return out


def main():
    name, vdd = sim.corner()

    # Run the whole sweep. Refitted at tt on its first five or six groups (the last kept), it gave
    # the staircase 0.26 and 0.24 mV on residues 1-3 against 0.27 mV, but moved the vin memory
    # from 3.0e-4 to -1.7e-4 and 4.7e-5. ss and ff, where the residues agree least, were not
    # refitted. The warm-up lets the bias settle and gives the first group its held charges.
    jobs = [lambda stop: sweep.run_sweep(sweep.GROUPS, "sweep", stop)]
    jobs += [lambda stop, lv=lv, i=i: run_staircase(vdd, lv, f"stair{i}", stop)
             for i, lv in enumerate(RUNS)]
    (_, fits), *stairs = sim.run_together(jobs)
    for line in analyse(fits, stairs, vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sim.bench_main("conv", main)
