"""Short tests of the bench measurement code: waveform reading, sampling, decisions and the sweep."""
import numpy as np
import pytest

from benches import conv, sim, sweep
from model import stage

T = sim.T_CLK


def write(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    return p


def test_read_wrdata_pairs_and_errors(tmp_path):
    p = write(tmp_path, "0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    w = sim.read_wrdata(p, ["a", "b"])
    assert w["a"].tolist() == [1, 2, 3] and w["b"].tolist() == [5, 6, 7]
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "missing.dat", ["a"])
    with pytest.raises(sim.SimError):
        sim.read_wrdata(write(tmp_path, ""), ["a"])
    with pytest.raises(sim.SimError):
        sim.read_wrdata(write(tmp_path, "0 1 0 5\n1e-9 x 1e-9 6\n"), ["a", "b"])
    with pytest.raises(sim.SimError):      # wrong number of columns
        sim.read_wrdata(write(tmp_path, "0 1 0 5\n"), ["a"])
    with pytest.raises(sim.SimError):      # time going backwards
        sim.read_wrdata(write(tmp_path, "1 1\n0 2\n"), ["a"])


def test_at_interpolates_and_refuses_outside():
    wave = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 10.0, 30.0]))
    assert sim.at(wave, [0.5, 1.5]).tolist() == [5.0, 20.0]
    with pytest.raises(sim.SimError):
        sim.at(wave, [2.5])


def test_digital_edges_at_the_right_times():
    pts = sim.digital([0, 1, 1, 0], 1.2, period=1e-6, delay=0.3e-9)
    vals = [float(v) for v in pts.split()]
    pairs = list(zip(vals[0::2], vals[1::2]))
    assert pairs[:2] == [(0.0, 0.0), (sim.RAMP, 0.0)]
    # rises in the second period (t = 1 us + 0.3 ns), falls in the fourth, in four pieces each
    rise = [(1e-6 + 0.3e-9 + k * 0.25e-9, 0.3 * k) for k in range(5)]
    fall = [(3e-6 + 0.3e-9 + k * 0.25e-9, 1.2 - 0.3 * k) for k in range(5)]
    assert np.array(pairs[2:]) == pytest.approx(np.array(rise + fall))


def test_edge_is_straight_in_four_pieces():
    pts = sim.edge(2e-6, 0.55, 0.35)
    assert np.array(pts) == pytest.approx(np.array([(2e-6, 0.55), (2.00025e-6, 0.5),
                                                    (2.0005e-6, 0.45), (2.00075e-6, 0.4),
                                                    (2.001e-6, 0.35)]))
    assert sim.edge(0.0, 0.0, 1.0, width=2e-9)[-1] == pytest.approx((2e-9, 1.0))


def test_clock_names_its_period_and_first_edge():
    lines = sim.clock(11 * T)
    assert lines[0] == f".param tclk={T:.9e} tfirst={11 * T:.9e}"
    assert lines[1] == f".include {sim.ROOT}/benches/clock.spice"
    text = (sim.ROOT / "benches" / "clock.spice").read_text()
    assert "r=0 td={tfirst}" in text and "{tclk/2+14n} 0 {tclk} 0)" in text


def test_digital_starts_at_zero_and_follows_the_ramp():
    pts = [float(v) for v in sim.digital([1, 1, 0], 1.08, period=1e-6).split()]
    assert pts[:4] == [0.0, 0.0, sim.RAMP, 1.08]
    with pytest.raises(ValueError):     # an edge inside the supply ramp
        sim.digital([0, 1], 1.2, period=50e-9)


def synthetic(d, first_cycle=1, vdd=1.2, t_start=0.0):
    """dh/dl/first waveforms holding D(k) in cycle k (k = 1..13) and D14 in the next cycle 0."""
    t = t_start + np.arange(0, 16) * T
    time, dh, dl, fi = [], [], [], []
    for c in range(15):
        k = d[c - 1] if 1 <= c <= 14 else 0
        for tt in (t[c] + 5e-9, t[c + 1] - 1e-9):
            time.append(tt)
            dh.append(vdd if k == 1 else 0.0)
            dl.append(0.0 if k == -1 else vdd)
            fi.append(vdd if c == first_cycle else 0.0)
    return {"time": np.array(time), "dh": np.array(dh), "dl": np.array(dl), "first": np.array(fi)}


def test_decisions_read_in_order_with_sign():
    d = [1, 0, -1, -1, 0, 1, 1, 0, 0, -1, 1, 0, -1, 1]
    assert conv.decisions(synthetic(d), 0.0, 1.2) == d
    rev = d[::-1]
    assert conv.decisions(synthetic(rev), 0.0, 1.2) == rev


def test_decisions_refuse_misaligned_first():
    d = [1] * 14
    with pytest.raises(sim.SimError):
        conv.decisions(synthetic(d, first_cycle=0), 0.0, 1.2)
    with pytest.raises(sim.SimError):
        conv.decisions(synthetic(d, first_cycle=2), 0.0, 1.2)


def test_decisions_refuse_h_above_and_l_below():
    w = synthetic([0] * 14)
    w["dh"][:] = 1.2
    w["dl"][:] = 0.0
    with pytest.raises(sim.SimError):
        conv.decisions(w, 0.0, 1.2)


def test_sweep_plan_covers_the_range_and_every_code():
    g = sweep.plan()
    x1 = {k: [v - k * 0.25 for v, ks in g if ks[0] == k] for k in (-1, 0, 1)}
    assert min(x1[0]) == pytest.approx(-sweep.X_SPAN) and max(x1[0]) == pytest.approx(sweep.X_SPAN)
    assert min(x1[-1]) == pytest.approx(-0.25) and max(x1[1]) == pytest.approx(0.25)
    assert all(abs(v) <= 0.5 + 1e-12 for v, _ in g)
    assert all(len(ks) == sweep.RESIDUE_CYCLES for _, ks in g)
    assert {k for _, ks in g for k in ks[1:]} == {-1, 0, 1}
    # cycle-1 inputs alternate in sign, so that the charge a set holds differs between groups
    signs = [np.sign(v) for v, _ in g if v]
    assert sum(a != b for a, b in zip(signs, signs[1:])) >= len(signs) - 2
    with pytest.raises(ValueError):
        sweep.plan(len(sweep.CYCLE1) + 2)
    with pytest.raises(ValueError):
        sweep.plan(2)


@pytest.mark.parametrize("ngroups", [3, 5, sweep.GROUPS, 9])
def test_every_sweep_length_determines_the_fit(ngroups):
    from tests.test_stage import SWEEP_TRUTH, sweep_rows
    allg = sweep.warmup() + sweep.plan(ngroups)
    nwarm = sum(len(ks) for _, ks in sweep.warmup())
    fits = stage.fit_sweep(sweep_rows(SWEEP_TRUTH, allg)[nwarm:])
    assert fits["B"]["zero"] == pytest.approx(SWEEP_TRUTH["z_b"], abs=1e-9)
    assert fits["A"]["mu"] == pytest.approx(SWEEP_TRUTH["mu"], abs=1e-8)


def test_sweep_decisions_keep_later_cycles_inside_the_redundancy():
    for x1, k1 in sweep.CYCLE1 + [sweep.LAST]:
        ks, v = sweep.chain(x1, k1), sweep.GAIN_GUESS * x1
        for k in ks[1:]:
            assert abs(v - k * 0.25) <= (0.125 if k == 0 else 0.25) + 1e-12
            v = sweep.GAIN_GUESS * (v - k * 0.25)


def held_residues(rows, allg):
    """(times, values) of an output that holds each row's residue from 10 ns into its cycle
    through the cycle's end."""
    first, _ = sweep.starts(allg)
    times, values, n = [0.0], [0.0], 0
    for g, (_, ks) in enumerate(allg):
        for c in range(1, len(ks) + 1):
            t = (first[g] + c) * T
            times += [t + 10e-9, t + T + 1e-9]
            values += [rows[n][3]] * 2
            n += 1
    return times, values


def test_sweep_samples_read_the_right_instants_and_fit():
    truth = dict(A=1.92, B=1.90, beta3=-0.3, eps=0.0, c_a=0.0, c_b=0.0, mu=2e-3, mu_in=0.0,
                 cycle1_gain=0.0, cycle1_offset=0.0, z_a=0.0, z_b=0.0)
    allg = sweep.warmup() + sweep.plan()
    first, ncyc = sweep.starts(allg)
    assert first[:3] == [0, 3, 9] and ncyc == 51
    from tests.test_stage import sweep_rows
    rows = sweep_rows(truth, allg)
    times, values = held_residues(rows, allg)
    wave = {"time": np.array(times), "outd": np.array(values)}
    got = sweep.samples(allg, wave)
    assert [r[3] for r in got] == pytest.approx([r[3] for r in rows], abs=1e-12)
    assert [r[5] for r in got] == pytest.approx([r[5] for r in rows], abs=1e-12)
    nwarm = sum(len(ks) for _, ks in sweep.warmup())
    inside, left_out = sweep.measured(got, nwarm)
    assert left_out == 0 and len(inside) == 5 * sweep.GROUPS
    fits = stage.fit_sweep(inside)
    assert fits["A"]["beta1"] == pytest.approx(1.92, abs=1e-6)
    assert fits["B"]["beta1"] == pytest.approx(1.90, abs=1e-6)
    assert fits["A"]["beta3"] == pytest.approx(-0.3, abs=1e-4)
    assert fits["A"]["mu"] == pytest.approx(2e-3, abs=1e-6)


def test_sweep_leaves_out_residues_beyond_the_linear_swing():
    rows = [("A", 0.1, 0, 0.2, 1, 0.0), ("B", 0.2, 0, 0.495, 2, 0.0), ("A", -0.26, 0, -0.5, 3, 0.0)]
    inside, left_out = sweep.measured(rows, 0)
    assert inside == rows[:1] and left_out == 2
    assert sweep.measured(rows, 1) == ([], 2)


def with_sh(wave, t_start, high):
    """Adds the sequencer's sh: high from mid-cycle 0 to the edge that captures D1."""
    t = wave["time"]
    on = (t > t_start - 0.5 * T) & (t < t_start + 1.5 * T) if high else np.zeros(t.size, bool)
    wave["sh"] = np.where(on, 1.2, 0.0)
    return wave


def test_stream_lines_follow_the_decisions_and_the_shift():
    d = [1, 0, -1, -1, 0, 1, 1, 0, 0, -1, 1, 0, -1, 1]
    lines = conv.stream_lines(with_sh(synthetic(d), 0.0, True), 0.0, 1.2)
    assert len(lines) == 14
    assert lines[0] == "1 1 1 1"            # D1 = +1, first, shifted
    assert lines[1] == "0 1 0 0"            # D2 = 0
    assert lines[2] == "0 0 0 0"            # D3 = -1
    lines = conv.stream_lines(with_sh(synthetic(d), 0.0, False), 0.0, 1.2)
    assert lines[0] == "1 1 1 0"


def test_stream_lines_refuse_misaligned_first():
    w = with_sh(synthetic([0] * 14, first_cycle=2), 0.0, False)
    with pytest.raises(sim.SimError):
        conv.stream_lines(w, 0.0, 1.2)


def test_run_together_stops_the_siblings_of_a_failed_job():
    import threading
    started = threading.Event()

    def slow(stop):
        started.set()
        assert stop.wait(10), "the sibling was not told to stop"
        raise sim.SimError("stopped")

    def failing(stop):
        started.wait(10)
        raise sim.SimError("failed first")

    with pytest.raises(sim.SimError, match="failed first"):
        sim.run_together([slow, failing])
    assert sim.run_together([lambda stop: 1, lambda stop: 2]) == [1, 2]


def test_cpu_table_sums_each_bench_and_corner(tmp_path):
    from benches import cpu
    spec = tmp_path / "spec"
    (spec / "conv" / "tt" / "stair0").mkdir(parents=True)
    (spec / "conv" / "tt" / "sweep").mkdir(parents=True)
    (spec / "power" / "tt").mkdir(parents=True)
    (spec / "conv" / "tt" / "stair0" / "staircase.log").write_text(
        "x\nTotal analysis time (seconds) = 120.5\n")
    (spec / "conv" / "tt" / "sweep" / "mdac_sweep.log").write_text(
        "Total analysis time (seconds) = 60\n")
    (spec / "power" / "tt" / "run.log").write_text("Total analysis time (seconds) = 3e1\n")
    (spec / "power" / "tt" / "command.log").write_text("no figure here\n")
    rows = cpu.table(spec)
    assert rows[("conv", "tt")] == (180.5, 2)
    assert rows[("power", "tt")] == (30.0, 1)
    assert cpu.cpu_seconds(spec / "power" / "tt" / "command.log") is None


def quiet_fits(**extra):
    """A stage fit with every history term at 0 unless given."""
    base = dict(beta1=1.88, beta3=-0.04, eps=0.002, c=1e-4, zero=2e-4, mu=0.0, mu_in=0.0,
                cycle1_gain=0.0, cycle1_offset=0.0)
    base.update(extra)
    return {"A": dict(base), "B": dict(base, beta1=1.87, c=-1e-4)}


def converted(fits, vins):
    """(levels, residues) of conversions that the memoryless stage model makes."""
    levels, residues = [], []
    for vin in vins:
        d, r = stage.convert(vin, conv.model_stage(fits))
        levels.append((vin, d[:13]))
        residues.append(r)
    return levels, residues


def test_model_residues_meet_their_own_model():
    fits = quiet_fits()
    levels, residues = converted(fits, [-0.44, 0.3, 0.05])
    for got, want in zip(conv.model_residues(fits, levels, residues), residues):
        assert np.allclose(got, want[:3], atol=1e-12)


def test_model_residues_see_a_one_millivolt_miss_in_its_cycle():
    fits = quiet_fits()
    levels, residues = converted(fits, [-0.44, 0.3])
    residues[1][1] += 1e-3
    got = conv.model_residues(fits, levels, residues)
    miss = [[r - m for r, m in zip(res[:3], mod)] for res, mod in zip(residues, got)]
    assert abs(miss[1][1] - 1e-3) < 1e-9
    assert abs(miss[1][0]) < 1e-12 and abs(miss[0][1]) < 1e-12


def test_model_residues_carry_the_memory_with_its_sign():
    fits = quiet_fits(mu=0.01, mu_in=0.02)
    levels, residues = converted(quiet_fits(), [-0.44, 0.3])
    got = conv.model_residues(fits, levels, residues)
    plain = conv.model_residues(quiet_fits(), levels, residues)
    # cycle 3: set A held (R1 + k1 Vref) / 2 of its cycle-1 amplification when it began to sample
    k1 = levels[1][1][0]
    prior = (residues[1][0] + k1 * stage.VREF) / 2
    assert abs((got[1][2] - plain[1][2]) - 0.01 * prior) < 1e-12
    # cycle 1 of the second conversion: set A's charge after amplifying in cycle 13 of the first
    held = (residues[0][12] + levels[0][1][12] * stage.VREF) / 2
    assert abs((got[1][0] - plain[1][0]) - 1.88 * 0.02 * held) < 1e-12


def test_model_residues_refuse_a_short_record():
    fits = quiet_fits()
    levels, residues = converted(fits, [0.1])
    with pytest.raises(ValueError):
        conv.model_residues(fits, levels, [residues[0][:5]])


def staircase_runner(tmp_path, monkeypatch, outcomes, corner="tt"):
    """conv.run_staircase with ngspice replaced: each call takes the next outcome (None or an
    error message), and the entries filled into each deck are recorded."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08" if corner == "ss" else "1.2")
    filled = []

    def write_deck(template, name, extra=None):
        filled.append(sorted(extra))
        path = tmp_path / name
        path.write_text("* deck\n")
        return path

    def run(deck, stop=None):
        message = outcomes.pop(0)
        if message:
            raise sim.SimError(message)

    monkeypatch.setattr(sim, "write_deck", write_deck)
    monkeypatch.setattr(sim, "run", run)
    return filled


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_staircase_run_takes_the_decks_one_setting(tmp_path, monkeypatch, corner):
    filled = staircase_runner(tmp_path, monkeypatch, [None] * len(conv.RUNS), corner)
    for i in reversed(range(len(conv.RUNS))):
        conv.run_staircase(1.2, conv.RUNS[i], f"stair{i}")
    assert filled == [["TSTOP"]] * len(conv.RUNS)
    deck = (sim.ROOT / "benches" / "staircase.sp").read_text()
    assert ".tran 2n {TSTOP}" in deck and "{TSTEP}" not in deck


def test_a_stopped_staircase_fails_the_bench(tmp_path, monkeypatch):
    filled = staircase_runner(tmp_path, monkeypatch, ["Timestep too small"])
    with pytest.raises(sim.SimError):
        conv.run_staircase(1.2, conv.RUNS[0], "stair0")
    assert filled == [["TSTOP"]]


def test_staircase_levels_alternate_across_mid_scale_and_shift():
    assert len(conv.RUNS) == 2 and all(len(run) == 4 for run in conv.RUNS)
    assert sorted(code for code, _ in conv.LEVELS) == [62, 205, 338, 461, 573, 686, 819, 962]
    for run in conv.RUNS:
        assert [shifted for _, shifted in run] == [False, True, False, True]
        for (a, _), (b, _) in zip(run, run[1:]):
            assert (a - 512) * (b - 512) < 0, f"{a} then {b} stay on one side of mid-scale"


def test_staircase_run_holds_its_levels_after_one_start_up():
    text, tstop, convs, t_conv = conv.stimuli(1.2, conv.RUNS[0])
    assert convs == conv.RUNS[0] + [(512, False)]
    assert t_conv[0] == pytest.approx(11 * T)
    assert np.diff(t_conv) == pytest.approx([14 * T] * 4)
    assert tstop == pytest.approx(67.5 * T + 10e-9)
    assert 19e-6 < tstop < 19.5e-6
    assert text.count("Vrst") == 1


def test_run_sweep_runs_its_own_deck_in_its_folder(tmp_path, monkeypatch):
    from tests.test_stage import SWEEP_TRUTH, sweep_rows
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    allg = sweep.warmup() + sweep.plan()
    rows = sweep_rows(SWEEP_TRUTH, allg)
    times, values = held_residues(rows, allg)
    ran = []

    def run(deck, stop=None):
        ran.append(deck)
        lines = [f"{t:.9e} {v:.9e} {t:.9e} 0.55" for t, v in zip(times, values)]
        (deck.parent / "sweep.dat").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(sim, "run", run)
    got, fits = sweep.run_sweep(folder="mine")
    assert ran == [tmp_path / "mine" / "mdac_sweep.sp"]
    assert "{TSTOP}" not in ran[0].read_text() and (tmp_path / "mine" / "stimuli.spice").exists()
    assert fits["A"]["mu"] == pytest.approx(SWEEP_TRUTH["mu"], abs=1e-8)
    assert len(got) == 5 * sweep.GROUPS

    def no_run(deck, stop=None):
        pass

    monkeypatch.setattr(sim, "run", no_run)
    with pytest.raises(sim.SimError):       # a run that leaves no waveform fails the bench
        sweep.run_sweep(folder="empty")
