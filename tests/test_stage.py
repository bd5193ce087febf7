"""Tests of the stage equations, the fit and the code rebuild."""
import numpy as np
import pytest

from model import stage


def test_flip_around_dac_term_r5():
    # Vin = 0.5 V, k = +1 with Cs = Cf and infinite gain: G = 2, residue 2 (0.5 - 0.25) = 0.5 V.
    assert stage.mdac_residue(0.5, +1) == pytest.approx(0.5, abs=1e-12)
    # finite gain: G = 2 / (1 + 1/(A beta)); A = 56, Cp = 0.2 pF -> beta = 1/2.2
    beta = 1 / 2.2
    g = 2 / (1 + 1 / (56 * beta))
    assert stage.mdac_residue(0.5, +1, a0=56, cp=0.2) == pytest.approx(g * 0.25, rel=1e-12)
    # the sign of the DAC term: k = -1 adds, k = +1 subtracts
    assert stage.mdac_residue(0.1, -1) == pytest.approx(2 * (0.1 + 0.25))
    assert stage.mdac_residue(0.1, +1) == pytest.approx(2 * (0.1 - 0.25))


def test_middle_level_offset_applies_at_k_zero_only():
    for k in (-1, 1):
        assert stage.stage_residue(0.3 * k, k, 1.9, zero=1e-3) == pytest.approx(1.9 * 0.05 * k)
    assert stage.stage_residue(0.1, 0, 1.9, zero=1e-3) == pytest.approx(0.191)


def test_stage_residue_matches_mdac_for_equal_caps():
    for vin in (-0.4, -0.1, 0.0, 0.2, 0.45):
        for k in (-1, 0, 1):
            assert stage.stage_residue(vin, k, 1.9) == pytest.approx(
                stage.mdac_residue(vin, k, a0=1.9 / (2 - 1.9) * 2, cp=0.0), rel=1e-9)


def test_fit_recovers_known_cubic_r3():
    rng = np.random.default_rng(3)
    x = np.tile(np.linspace(-0.2325, 0.2325, 9), 3)
    k = np.repeat([-1, 0, 1], 9)
    truth = dict(beta1=1.91, beta3=-0.35, eps=0.004, c=-0.0007)
    y = stage.stage_residue(x + k * 0.25, k, **truth) + rng.normal(0, 20e-6, x.size)
    fit = stage.fit_stage(x, k, y)
    assert fit["beta1"] == pytest.approx(1.91, abs=2e-4)
    assert fit["beta3"] == pytest.approx(-0.35, abs=0.01)
    assert fit["eps"] == pytest.approx(0.004, abs=2e-4)
    assert fit["c"] == pytest.approx(-0.0007, abs=3e-5)
    assert fit["rms"] < 40e-6


def test_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        stage.fit_stage([0.1, 0.2], [0, 0], [0.2, 0.4])
    with pytest.raises(ValueError):
        stage.fit_stage([0.0, 0.1, 0.2, 0.3, 0.4], [0] * 5, [0, 0.2, 0.4, 0.6, 0.8])
    with pytest.raises(ValueError):
        stage.fit_stage([0.0, 0.1, 0.2, 0.3, np.nan], [0, 0, 1, 1, 1], [0, 0.2, 0.4, 0.6, 0.8])
    with pytest.raises(ValueError):
        stage.fit_stage([0.0, 0.1, 0.2], [0, 1], [0, 0.2, 0.4])


def test_inverse_undoes_cubic():
    b1, b3 = 1.9, -0.3
    e1, e3 = stage.inverse(b1, b3)
    for x in (-0.2, -0.05, 0.1, 0.2):
        y = b1 * x + b3 * x ** 3
        assert e1 * y + e3 * y ** 3 == pytest.approx(x, abs=2e-4)
    assert e1 == pytest.approx(1 / 1.9)
    assert e3 > 0   # compression (beta3 < 0) is undone by expansion


def test_thresholds_and_shift_r1():
    assert stage.thresholds(False) == (0.125, -0.125)
    assert stage.thresholds(True) == (0.1875, -0.0625)
    assert stage.decide(0.13) == 1 and stage.decide(0.12) == 0 and stage.decide(-0.13) == -1
    assert stage.decide(0.13, shifted=True) == 0
    assert stage.decide(-0.07, shifted=True) == -1 and stage.decide(-0.06, shifted=True) == 0


def test_ideal_converter_codes():
    g = 1.9
    eta1, eta3 = stage.inverse(g, 0.0)
    for code in (0, 62, 205, 338, 461, 512, 573, 686, 819, 962, 1023):
        vin = (code - 512) * stage.LSB
        for shifted in (False, True):
            d, res = stage.convert(vin, lambda v, k, c: stage.stage_residue(v, k, g), shifted)
            assert len(d) == 14 and len(res) == 13
            assert stage.to_code(stage.rebuild(d, eta1, eta3)) == code
            assert max(abs(r) for r in res) < 0.5


def test_radix_two_rebuild_of_low_gain_stage_is_wrong():
    # a stage of gain 1.9 rebuilt as radix 2 misses by far more than an LSB at large inputs
    d, _ = stage.convert(0.4, lambda v, k, c: stage.stage_residue(v, k, 1.9))
    assert abs(stage.to_code(stage.rebuild(d, 0.5)) - stage.to_code(0.4)) > 4


def test_rebuild_rejects_garbled_decisions():
    with pytest.raises(ValueError):
        stage.rebuild([], 0.5)
    with pytest.raises(ValueError):
        stage.rebuild([1, 0, 2], 0.5)


def test_code_clips_and_is_offset_binary():
    assert stage.to_code(0.0) == 512
    assert stage.to_code(-1.0) == 0 and stage.to_code(1.0) == 1023
    assert stage.to_code(stage.LSB) == 513 and stage.to_code(-stage.LSB) == 511


def test_worst_takes_the_largest_magnitude_in_both_orders():
    assert stage.worst([0.2, -1.5, 0.7]) == 1.5
    assert stage.worst([0.7, -1.5, 0.2]) == 1.5
    assert stage.worst([3.0, 1.0]) == 3.0 and stage.worst([1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        stage.worst([])
    with pytest.raises(ValueError):
        stage.worst([1.0, float("nan")])


def test_joint_fit_separates_the_sets_when_one_sees_few_points():
    # set A swept over x at every k; set B only at the few x that A's residues give it, with
    # k = +-1 only where x has the same sign: alone, B's gain and the DAC term can't be told apart
    truth = dict(A=(1.881, 2e-4), B=(1.876, -1e-4))
    beta3, eps = -0.04, 0.002
    pts = []
    for k in (-1, 0, 1):
        for x in np.linspace(-0.2325, 0.2325, 5):
            pts.append(("A", x, k, stage.stage_residue(x + k * 0.25, k, truth["A"][0], beta3, eps, truth["A"][1])))
    for x, k in ((-0.187, -1), (-0.219, 0), (0.0, 0), (0.219, 0), (0.187, 1)) * 3:
        pts.append(("B", x, k, stage.stage_residue(x + k * 0.25, k, truth["B"][0], beta3, eps, truth["B"][1])))
    fits = stage.fit_sets(pts)
    for s in "AB":
        assert fits[s]["beta1"] == pytest.approx(truth[s][0], abs=1e-6)
        assert fits[s]["c"] == pytest.approx(truth[s][1], abs=1e-7)
        assert fits[s]["beta3"] == pytest.approx(beta3, abs=1e-5)
        assert fits[s]["eps"] == pytest.approx(eps, abs=1e-6)
    # B alone is undetermined, and the per-set fit must not pretend otherwise
    b_only = [p for p in pts if p[0] == "B"]
    a_only = [p for p in pts if p[0] == "A"]
    with pytest.raises(ValueError):
        stage.fit_sets(b_only + [("A", 0.0, 0, 0.0)] * 3)
    assert stage.fit_sets(a_only)["A"]["beta1"] == pytest.approx(truth["A"][0], abs=1e-6)


def test_joint_fit_rejects_garbled_points():
    with pytest.raises(ValueError):
        stage.fit_sets([("A", 0.1, 0, 0.2)] * 3)
    with pytest.raises(ValueError):
        stage.fit_sets([("A", float("nan"), k, 0.1) for k in (-1, 0, 1)] * 3)


SWEEP_TRUTH = dict(A=1.881, B=1.876, beta3=-0.04, eps=0.002, c_a=2e-4, c_b=-1e-4, mu=8e-4,
                   mu_in=3e-4, cycle1_gain=-1.5e-3, cycle1_offset=0.3e-3, z_a=5e-4, z_b=-1e-4)


def sweep_rows(truth, groups, vref=0.25 * 2):
    """Amplifications of a sweep through the model's stage, memory and cycle-1 terms included,
    with the held charges kept as puck_adc.sv keeps them."""
    held, prior, rows = {"A": 0.0, "B": 0.0}, {"A": 0.0, "B": 0.0}, []
    for vin, ks in groups:
        v = vin
        for cycle, k in enumerate(ks, start=1):
            amp, smp = ("A", "B") if cycle % 2 else ("B", "A")
            x = v - k * vref / 2
            zero = truth["z_" + amp.lower()] * (1 - abs(k))
            if cycle == 1:
                before = held["A"]
                g = truth["A"] * (1 + truth["cycle1_gain"])
                r = (g * (x + truth["mu_in"] * before) + truth["beta3"] * x ** 3
                     + truth["eps"] * k * vref / 2 + truth["c_a"] + truth["cycle1_offset"] + zero)
            else:
                before = prior[amp]
                r = (truth[amp] * x + truth["beta3"] * x ** 3 + truth["eps"] * k * vref / 2
                     + truth["c_" + amp.lower()] + truth["mu"] * before + zero)
            rows.append((amp, x, k, r, cycle, before))
            held[amp] = (r + k * vref) / 2
            prior[smp], held[smp] = held[smp], r
            v = r
    return rows


def sweep_groups():
    rng = np.random.default_rng(4)
    groups = []
    for _ in range(8):
        k1 = int(rng.integers(-1, 2))
        x1 = rng.uniform(-0.2325, 0.2325)
        ks, v = [k1], 1.88 * x1
        for _ in range(4):
            ks.append(stage.decide(v))
            v = 1.88 * (v - ks[-1] * 0.25)
        groups.append((x1 + k1 * 0.25, ks))
    return groups


def test_sweep_fit_recovers_memory_and_cycle1_terms():
    rows = sweep_rows(SWEEP_TRUTH, sweep_groups())
    fits = stage.fit_sweep(rows)
    a, b = fits["A"], fits["B"]
    assert a["beta1"] == pytest.approx(1.881, abs=1e-6) and b["beta1"] == pytest.approx(1.876, abs=1e-6)
    assert a["c"] == pytest.approx(2e-4, abs=1e-7) and b["c"] == pytest.approx(-1e-4, abs=1e-7)
    assert a["beta3"] == pytest.approx(-0.04, abs=1e-5) and a["eps"] == pytest.approx(0.002, abs=1e-6)
    assert a["mu"] == pytest.approx(8e-4, abs=1e-6)
    assert a["zero"] == pytest.approx(5e-4, abs=1e-7) and b["zero"] == pytest.approx(-1e-4, abs=1e-7)
    assert a["cycle1_gain"] == pytest.approx(-1.5e-3, abs=1e-6)
    assert a["cycle1_offset"] == pytest.approx(0.3e-3, abs=1e-7)
    # the vin sample's memory enters multiplied by the gain: first order, so 1 % is enough
    assert a["mu_in"] == pytest.approx(3e-4, rel=1e-2)
    assert a["rms_all"] < 1e-6 and a["points"] == len(rows)


def test_sweep_fit_sees_the_sign_of_each_memory():
    flipped = dict(SWEEP_TRUTH, mu=-8e-4, mu_in=-3e-4)
    fits = stage.fit_sweep(sweep_rows(flipped, sweep_groups()))
    assert fits["A"]["mu"] == pytest.approx(-8e-4, abs=1e-6)
    assert fits["A"]["mu_in"] == pytest.approx(-3e-4, rel=1e-2)
    swapped = dict(SWEEP_TRUTH, A=1.876, B=1.881, z_a=-1e-4, z_b=5e-4)
    fits = stage.fit_sweep(sweep_rows(swapped, sweep_groups()))
    assert fits["A"]["beta1"] == pytest.approx(1.876, abs=1e-6)
    assert fits["B"]["beta1"] == pytest.approx(1.881, abs=1e-6)
    assert fits["A"]["zero"] == pytest.approx(-1e-4, abs=1e-7)
    assert fits["B"]["zero"] == pytest.approx(5e-4, abs=1e-7)


def test_sweep_fit_rejects_garbled_rows():
    rows = sweep_rows(SWEEP_TRUTH, sweep_groups())
    with pytest.raises(ValueError):
        stage.fit_sweep(rows[:8])                                  # too few points
    with pytest.raises(ValueError):
        stage.fit_sweep([r[:5] for r in rows])                     # no prior column
    with pytest.raises(ValueError):
        stage.fit_sweep([("B",) + r[1:] if r[0] == "A" else r for r in rows])   # one set
    with pytest.raises(ValueError):
        stage.fit_sweep([(r[0], r[1], r[2], float("nan"), r[4], r[5]) for r in rows])
    with pytest.raises(ValueError):                                # set A in an even cycle
        stage.fit_sweep([(r[0], r[1], r[2], r[3], r[4] + 1, r[5]) for r in rows])
    with pytest.raises(ValueError):                                # no cycle 1 at all
        stage.fit_sweep([r for r in rows if r[4] > 1])


def lag_record(tau, count=64, cycles=31, peak=0.4456, fin=121.09e3, gain=1.0, offset=0.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    t = phase / (2 * np.pi * fin)
    v = peak * np.sin(phase)
    # the sample of each instant, taken tau(v) earlier, solved by a few fixed-point steps
    held = v
    for _ in range(6):
        held = peak * np.sin(2 * np.pi * fin * (t - tau(held)))
    return phase, gain * held + offset, peak, 2 * np.pi * fin


def test_lag_fit_recovers_a_known_lag():
    lag = (2e-9, 30e-12, -150e-12)
    phase, held, peak, omega = lag_record(lambda v: lag[0] + lag[1] * v + lag[2] * v * v,
                                          gain=0.999, offset=1e-4)
    fit = stage.fit_lag(phase, held, peak, omega)
    assert fit["lag0"] == pytest.approx(lag[0], rel=1e-3)
    assert fit["lag1"] == pytest.approx(lag[1], rel=0.02)
    assert fit["lag2"] == pytest.approx(lag[2], rel=0.02)
    assert fit["gain"] == pytest.approx(0.999, abs=1e-5)
    assert fit["offset"] == pytest.approx(1e-4, abs=1e-7)


def test_lag_fit_sees_the_sign_of_the_signal_dependent_terms():
    for lag1, lag2 in ((30e-12, 150e-12), (-30e-12, -150e-12)):
        phase, held, peak, omega = lag_record(lambda v: 1e-9 + lag1 * v + lag2 * v * v)
        fit = stage.fit_lag(phase, held, peak, omega)
        assert fit["lag1"] == pytest.approx(lag1, rel=0.02)
        assert fit["lag2"] == pytest.approx(lag2, rel=0.02)


def test_lag_fit_rejects_garbled_input():
    phase, held, peak, omega = lag_record(lambda v: 1e-9)
    with pytest.raises(ValueError):
        stage.fit_lag(phase[:5], held[:5], peak, omega)
    with pytest.raises(ValueError):
        stage.fit_lag(phase, held[:-1], peak, omega)
    with pytest.raises(ValueError):
        stage.fit_lag(phase, np.where(phase > 1, np.nan, held), peak, omega)
    with pytest.raises(ValueError):
        stage.fit_lag(phase, held, -peak, omega)


def test_sweep_residue_reproduces_the_rows():
    rows = sweep_rows(SWEEP_TRUTH, sweep_groups())
    fits = stage.fit_sweep(rows)
    for r in rows:
        assert stage.sweep_residue(fits, r) == pytest.approx(r[3], abs=1e-9)


def test_gain_change_finds_a_pure_gain_and_flags_the_rest():
    rows = sweep_rows(SWEEP_TRUTH, sweep_groups())
    fits = stage.fit_sweep(rows)
    scaled = [r[:3] + (r[3] * (1.002 if r[0] == "A" else 0.999),) + r[4:] for r in rows]
    got = stage.gain_change(fits, scaled)
    assert got["A"][0] == pytest.approx(1.002, abs=1e-9) and got["A"][1] < 1e-9
    assert got["B"][0] == pytest.approx(0.999, abs=1e-9) and got["B"][1] < 1e-9
    # an offset is no gain change: it stays in the residual
    shifted = [r[:3] + (r[3] + 1e-3,) + r[4:] for r in rows]
    assert min(rms for _, rms in stage.gain_change(fits, shifted).values()) > 3e-4
    with pytest.raises(ValueError):
        stage.gain_change(fits, [r for r in rows if r[0] == "A"])
