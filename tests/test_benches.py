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
    # rises in the second period (t = 1 us + 0.3 ns), falls in the fourth
    assert pairs[2] == pytest.approx((1e-6 + 0.3e-9, 0.0))
    assert pairs[3] == pytest.approx((1e-6 + 1.3e-9, 1.2))
    assert pairs[4] == pytest.approx((3e-6 + 0.3e-9, 1.2))
    assert pairs[5] == pytest.approx((3e-6 + 1.3e-9, 0.0))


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
    g = sweep.plan(7)
    xs = {k: [v - k * 0.25 for v, kk, _ in g if kk == k] for k in (-1, 0, 1)}
    for k in (-1, 0, 1):
        assert min(xs[k]) == pytest.approx(-sweep.X_SPAN) and max(xs[k]) == pytest.approx(sweep.X_SPAN)
    assert all(abs(v) <= 0.5 for v, _, _ in g)
    assert {k2 for _, _, k2 in g} == {-1, 0, 1}


def test_sweep_samples_read_the_right_instants_and_fit():
    g = sweep.plan(7)
    nwarm = 2
    b = dict(A=(1.92, -0.3), B=(1.90, -0.3))   # one amplifier: beta3 shared
    times, values = [0.0], [0.0]
    for i, (vin, k1, k2) in enumerate(g):
        base = 3 * (i + nwarm)
        r1 = stage.stage_residue(vin, k1, *b["A"])
        r2 = stage.stage_residue(r1, k2, *b["B"])
        # the output holds R1 through the end of cycle 1 and R2 through the end of cycle 2
        for c, v in ((base + 1, r1), (base + 2, r2)):
            times += [c * T + 10e-9, (c + 1) * T + 1e-9]
            values += [v, v]
    wave = {"time": np.array(times), "outd": np.array(values)}
    rows = sweep.samples(g, nwarm, wave)
    fits = stage.fit_sets(rows)
    assert fits["A"]["beta1"] == pytest.approx(1.92, abs=1e-6)
    assert fits["B"]["beta1"] == pytest.approx(1.90, abs=1e-6)
    assert fits["A"]["beta3"] == pytest.approx(-0.3, abs=1e-4)
    assert fits["B"]["beta3"] == pytest.approx(-0.3, abs=1e-4)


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
