"""Tests of the memory bench's readings and figures."""
import numpy as np
import pytest

from benches import memory, sim

T = sim.T_CLK
VDD = 1.08


def test_crossing_finds_the_first_edge_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0])
    assert memory.crossing(time, values, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert memory.crossing(time, values, 0.5, 1.2, rising=True) == pytest.approx(2.5)
    assert memory.crossing(time, values, 0.5, 1.2, rising=False) == pytest.approx(1.5)
    assert memory.crossing(time, values, 0.25, 3.5, rising=False) == pytest.approx(4.75)
    with pytest.raises(sim.SimError):
        memory.crossing(time, values, 0.5, 3.5, rising=True)


def ramp(time, t_high, t_low):
    """A logic level that falls linearly from VDD at t_high to 0 at t_low."""
    return VDD * np.clip((t_low - time) / (t_low - t_high), 0.0, 1.0)


def synthetic(start, held_a, held_b, sum_peak, sum_end, gap=(2e-9, 10e-9), kick=5e-3):
    """A run with rst high from gap[0] to gap[1] after each rising edge, each edge 1 ns long
    and centred on its time (90 % of vdd is left 0.4 ns before gap[1]), and the held voltages
    stepping at given times. tA falls 0.4 ns after the edge of cycle 1, tB after that of cycle
    2. In each gap of the measured conversion the summing node jumps to its peak 1 ns after the
    gap's start, decays exponentially to its end value 1 ns before rst starts to fall, and is
    kicked to `kick` 0.2 ns later, as by the end of the clear."""
    time = np.arange(0.0, (start + 5) * T, 0.05e-9)
    phase = time % T
    rst = np.minimum(VDD - ramp(phase, gap[0] - 0.5e-9, gap[0] + 0.5e-9),
                     ramp(phase, gap[1] - 0.5e-9, gap[1] + 0.5e-9))
    sumd = np.zeros_like(time)
    for c, (v0, v1) in enumerate(zip(sum_peak, sum_end), start=1):
        t0 = (start + 1 + c) * T
        t_peak, t_end = t0 + gap[0] + 1e-9, t0 + gap[1] - 1.4e-9
        sumd[(time >= t0) & (time < t_peak)] = v0 / 2
        inside = (time >= t_peak) & (time <= t_end + 0.1e-9)
        sumd[inside] = v0 * (v1 / v0) ** ((time[inside] - t_peak) / (t_end - t_peak))
        sumd[(time > t_end + 0.2e-9) & (time < t0 + gap[1] + 1e-9)] = kick

    def steps(pairs):
        out = np.zeros_like(time)
        for t, v in pairs:
            out[time >= t] = v
        return out

    edge = lambda c: (start + 1 + c) * T
    # each top-plate control closes in the gap before its set samples and opens at its sample
    ta = ramp(time, edge(1) + 0.2e-9, edge(1) + 0.6e-9) - ramp(time, edge(0) + 11e-9,
                                                            edge(0) + 11.5e-9)
    tb = ramp(time, edge(2) + 0.2e-9, edge(2) + 0.6e-9) - ramp(time, edge(1) + 11e-9,
                                                            edge(1) + 11.5e-9)
    return {"time": time, "rst": rst, "sumd": sumd, "outd": np.zeros_like(time),
            "ta": ta, "tb": tb, "heldA": steps(held_a), "heldB": steps(held_b)}


def test_readings_take_each_value_at_its_instant():
    start = 3
    edge = lambda c: (start + 1 + c) * T
    # A: previous state until its sampling starts, its new sample only around the instant tA
    # falls through 10 % of vdd (0.56 ns after the edge), then moved by the other set's clear
    held_a = [(0.0, 0.43), (edge(0), 0.2), (edge(1) + 0.5e-9, 0.1001), (edge(1) + 0.6e-9, 0.3)]
    # B: the last residue until cycle 0, where it floats and A's clear moves its plates, then
    # its R1 sample likewise
    held_b = [(0.0, -0.36), (edge(0), 0.0), (edge(1), 0.05), (edge(2) + 0.5e-9, 0.188),
              (edge(2) + 0.6e-9, 0.3)]
    wave = synthetic(start, held_a, held_b, [0.001, 0.004, 0.002], [1e-5, 4e-5, 3e-5])
    r = memory.readings(wave, start, VDD)
    assert r["a_previous"] == pytest.approx(0.43)
    assert r["a_vin"] == pytest.approx(0.1001)
    assert r["b_previous"] == pytest.approx(-0.36)
    assert r["b_r1"] == pytest.approx(0.188)
    assert [v for _, v in r["sum_peak"]] == pytest.approx([0.004, 0.002], rel=2e-2)
    assert [t - edge(c) for c, (t, _) in zip((2, 3), r["sum_peak"])] == \
        pytest.approx([3e-9, 3e-9], abs=0.06e-9)
    # read 1 ns before rst starts to fall, ahead of the 5 mV kick
    assert [v for _, v in r["sum_end"]] == pytest.approx([1e-5, 4e-5, 3e-5], rel=2e-2)
    assert [t - edge(c) for c, (t, _) in zip((1, 2, 3), r["sum_end"])] == \
        pytest.approx([8.6e-9] * 3, abs=1e-12)
    assert r["gap_ns"] == pytest.approx([8.0, 8.0], abs=1e-3)


def test_readings_start_cycle_1_at_the_edge_after_a_held_reset():
    start = 3
    wave = synthetic(start, [(0.0, 0.1)], [(0.0, 0.1)], [0.005, 0.004, 0.002], [1e-5, 4e-5, 3e-5])
    c0 = (start + 1) * T
    wave["rst"][(wave["time"] >= c0) & (wave["time"] < c0 + T + 3e-9)] = VDD
    r = memory.readings(wave, start, VDD)
    assert r["sum_end"][0][0] == pytest.approx(c0 + T + 8.6e-9, abs=1e-12)
    assert r["gap_ns"] == pytest.approx([8.0, 8.0], abs=0.06)


def test_readings_refuse_a_top_plate_that_never_opens():
    start = 3
    wave = synthetic(start, [(0.0, 0.1)], [(0.0, 0.1)], [1e-3] * 3, [1e-5] * 3)
    for name in ("ta", "tb"):
        stuck = dict(wave, **{name: np.full_like(wave["time"], VDD)})
        with pytest.raises(sim.SimError):
            memory.readings(stuck, start, VDD)


def test_readings_refuse_a_reset_that_never_ends():
    start = 3
    wave = synthetic(start, [(0.0, 0.1)], [(0.0, 0.1)], [1e-3, 1e-3, 1e-3], [1e-5, 1e-5, 1e-5])
    c2 = (start + 3) * T
    stuck = wave.copy()
    stuck["rst"] = np.where((wave["time"] > c2) & (wave["time"] < c2 + T), VDD, wave["rst"])
    with pytest.raises(sim.SimError):
        memory.readings(stuck, start, VDD)
    # high from the cycle before, as if cycle 2 followed a held reset
    early = wave.copy()
    early["rst"] = np.where((wave["time"] > c2 - 0.5 * T) & (wave["time"] < c2 + 5e-9), VDD,
                            wave["rst"])
    with pytest.raises(sim.SimError):
        memory.readings(early, start, VDD)


def run(a_prev, a_vin, b_prev, b_r1, sum_end=(0.0, 4e-5, 3e-5)):
    """Readings of one run; the summing node peaks at 4 mV (cycle 2) and 2 mV (cycle 3) 1 ns
    after each gap's start and ends 8 ns later."""
    return {"a_previous": a_prev, "a_vin": a_vin, "b_previous": b_prev, "b_r1": b_r1,
            "sum_peak": [(1e-9, 0.004), (2e-9, 0.002)],
            "sum_end": [(0.0, sum_end[0]), (9e-9, sum_end[1]), (10e-9, sum_end[2])],
            "gap_ns": [9.0, 9.0]}


def test_figures_known_answer():
    # previous states differ by 0.8 V (A) and 0.7 V (B); the vin sample by 1.6e-4 V (2e-4 of A's);
    # B's sample by its own 7e-4 V (1e-3 of 0.7 V) plus the stage gain 2 times the vin difference
    minus = run(-0.4, 0.1, -0.35, 0.2)
    plus = run(0.4, 0.1 + 1.6e-4, 0.35, 0.2 + 2 * 1.6e-4 + 7e-4)
    f = memory.figures(minus, plus, k1=0)
    assert f["vin_memory"] == pytest.approx(2e-4, rel=1e-6)
    assert f["stage_gain"] == pytest.approx(2.0, rel=2e-3)
    assert f["r1_memory"] == pytest.approx(1e-3, rel=3e-3)
    assert f["r1_raw_memory"] == pytest.approx((7e-4 + 3.2e-4) / 0.7, rel=1e-6)
    # either order of the runs gives the same magnitudes
    g = memory.figures(plus, minus, k1=0)
    for key in ("vin_memory", "r1_memory", "r1_raw_memory"):
        assert g[key] == pytest.approx(f[key], rel=1e-9)


def test_figures_take_the_dac_level_out_of_the_gain():
    minus = run(-0.4, 0.2, -0.35, 1.9 * (0.2 - 0.25))
    plus = run(0.4, 0.2, 0.35, 1.9 * (0.2 - 0.25))
    assert memory.figures(minus, plus, k1=1)["stage_gain"] == pytest.approx(1.9)


def test_figures_time_the_summing_node_decay_from_its_peak():
    # 4 mV to 4e-5 V in 8 ns: tau = 8 / ln(100) ns; 2 mV to 2e-5 V likewise
    r = run(-0.4, 0.1, -0.35, 0.2, sum_end=(0.0, 4e-5, 2e-5))
    f = memory.figures(r, dict(r, a_previous=0.4, b_previous=0.35), 0)
    assert f["sum_tau_ns"] == pytest.approx(8 / np.log(100))
    assert f["sum_tau_gap"] == pytest.approx(8 / np.log(100) / 9)
    assert f["sum_step"] == pytest.approx(4e-5 / 0.2)


def test_figures_pick_the_slower_summing_node_in_either_order():
    fine = run(-0.4, 0.1, -0.35, 0.2, sum_end=(0.0, 4e-7, 2e-7))
    worse = run(0.4, 0.1, 0.35, 0.2, sum_end=(1e-6, 4e-7, 2e-5))
    slow = 8 / np.log(100)
    assert memory.figures(fine, worse, 0)["sum_tau_ns"] == pytest.approx(slow)
    assert memory.figures(worse, fine, 0)["sum_tau_ns"] == pytest.approx(slow)
    # the step is cycle 2's end less cycle 1's, per volt of R1
    assert memory.figures(worse, fine, 0)["sum_step"] == pytest.approx(3e-6)
    assert memory.figures(fine, worse, 0)["sum_step"] == pytest.approx(3e-6)


def test_figures_refuse_a_summing_node_that_grows():
    grows = run(-0.4, 0.1, -0.35, 0.2, sum_end=(0.0, 5e-3, 2e-5))
    with pytest.raises(ValueError):
        memory.figures(grows, run(0.4, 0.1, 0.35, 0.2), 0)


def test_figures_refuse_runs_whose_previous_states_match():
    with pytest.raises(ValueError):
        memory.figures(run(0.1, 0.1, -0.35, 0.2), run(0.12, 0.1, 0.35, 0.2), 0)
    with pytest.raises(ValueError):
        memory.figures(run(-0.4, 0.1, 0.1, 0.2), run(0.4, 0.1, 0.1, 0.2), 0)


def test_plan_ends_the_previous_conversion_on_an_odd_cycle():
    cycles, start = memory.plan(-memory.PREVIOUS)
    assert cycles[start - 2] == (0, 1, 0, -memory.PREVIOUS)
    assert cycles[start - 1] == (1, 0, -1, -memory.PREVIOUS)
    assert [c[0] for c in cycles[start:]] == [0, 1, 0, 1]
    assert [c[1] for c in cycles[start:]] == [1, 0, 0, 0]
    # 0.1 V: D1 = 0, R1 = 0.188 V gives D2 = +1, R2 = -0.117 V gives D3 = 0
    assert [c[2] for c in cycles[start + 1:]] == [0, 1, 0]
    assert memory.plan(memory.PREVIOUS)[0][start - 1][2] == 1


def test_stimuli_raise_in_sel_for_each_first_cycle():
    cycles, start = memory.plan(memory.PREVIOUS)
    text = memory.stimuli(cycles, VDD)
    line = next(ln for ln in text.replace("\n+ ", " ").splitlines() if ln.startswith("Vin "))
    vals = [float(v) for v in line[line.index("pwl(") + 4:-1].split()]
    pts = list(zip(vals[0::2], vals[1::2]))
    rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0 and w == pytest.approx(VDD / 4)]
    firsts = [i + 1 for i, c in enumerate(cycles) if c[1]]
    assert rises == pytest.approx([(c - 0.5) * T for c in firsts])
