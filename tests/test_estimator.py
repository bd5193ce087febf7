"""Tests of the fixed-point estimator (model/estimator.py)."""
import os
import sys

import numpy as np
import pytest

from model import estimator, stage

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import make_streams  # noqa: E402

Q = 2.0 ** -18


def stream_text(rows):
    return "# stream v1\n" + "".join(f"{a} {b} {c} {d}\n" for a, b, c, d in rows)


def conversion(decisions, sh=0):
    rows = []
    for i, k in enumerate(decisions):
        rows.append((int(k == 1), int(k >= 0), int(i == 0), sh if i == 0 else 0))
    return rows


# ---- stream files ----

def test_stream_round_trip(tmp_path):
    st = make_streams.Stage()
    s = make_streams.uniform_stream(50, 1, st)
    path = tmp_path / "a.stream"
    estimator.write_stream(path, s, ["test"])
    back = estimator.read_stream(path)
    assert np.array_equal(back.d, s.d) and np.array_equal(back.sh, s.sh)
    assert not back.bad.any()


@pytest.mark.parametrize("text", [
    "",
    "# stream v2\n1 1 1 0\n",
    stream_text(conversion([0] * 14))[:-2] + "2\n",
    stream_text(conversion([0] * 14)).replace("0 1 0 0\n", "0 1 0\n", 1),
    stream_text(conversion([0] * 14)[:10]),
    stream_text(conversion([0] * 14)[:6] + conversion([0] * 14)),
    stream_text([(0, 1, 0, 0)] * 20),
])
def test_garbled_or_truncated_stream_fails(text):
    with pytest.raises(ValueError):
        estimator.parse_stream(text)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(ValueError):
        estimator.read_stream(tmp_path / "none.stream")


def test_impossible_decision_drops_the_conversion():
    rows = conversion([1] + [0] * 13) + conversion([0] * 14)
    rows[3] = (1, 0, 0, 0)
    s = estimator.parse_stream(stream_text(rows))
    assert list(s.bad) == [True, False]
    assert list(s.d[0, :3]) == [1, 0, 0]
    result = estimator.run(s, log_block=6)
    assert list(result.code_index) == [1]


def test_decision_decode_and_shift_flag():
    s = estimator.parse_stream(stream_text(conversion([1, -1, 0] + [0] * 11, sh=1)))
    assert list(s.d[0, :3]) == [1, -1, 0] and bool(s.sh[0])


# ---- code rebuild ----

def test_radix2_code_known_answer():
    d = np.zeros((3, 14), dtype=int)
    d[1, 0] = 1                         # +Vref/2 = 0.25 V -> 256 LSB above 512
    d[2, 0], d[2, 1] = -1, -1           # -0.25 - 0.125 V
    assert list(estimator.radix2_code(d)) == [512, 768, 128]


def test_rebuild_at_radix_2_equals_the_radix_2_code():
    rng = np.random.default_rng(5)
    d = rng.integers(-1, 2, size=(300, 14))
    x = estimator.rebuild(d, estimator.DEFAULTS)
    assert np.array_equal(estimator.to_code(x), estimator.radix2_code(d))


def test_rebuild_matches_the_stage_model():
    st = make_streams.Stage(comp_noise=0, stage_noise=0, input_noise=0)
    eta1, eta3 = st.eta
    coef = estimator.Coefficients.derive(round(eta1 * 2 ** 16), round(eta3 * 2 ** 19))
    rng = np.random.default_rng(4)
    vin = rng.uniform(-0.49, 0.49, 400)
    d = make_streams.convert(vin, np.zeros(vin.size, dtype=bool), st, rng)
    x = estimator.rebuild(d, coef)
    reference = np.array([stage.rebuild(row, eta1, eta3) for row in d])
    # cubic term on R1 only: within 0.15 mV of the float rebuild and of vin
    assert np.max(np.abs(x * Q - reference)) < 0.15e-3
    assert np.max(np.abs(x * Q - vin)) < 0.15e-3
    codes = estimator.to_code(x)
    assert np.max(np.abs(codes - np.array([stage.to_code(v) for v in vin]))) <= 1


def test_cubic_term_has_the_sign_of_r1_and_grows_as_its_cube():
    coef = estimator.Coefficients.derive(34816, 2048)
    d = np.zeros((3, 14), dtype=int)
    d[0, 1] = 1                         # R1 = +Vref/2: r = 32, cube 64, term 16
    d[1, 1] = -1
    d[2, 1], d[2, 2] = 1, 1             # R1 = 0.25 + 0.133 V: r = 49, cube 229, term 57
    x = estimator.rebuild(d, coef)
    linear = d @ np.array(coef.weights)
    assert list(x - linear) == [16, -16, 57]


def test_stream_generator_follows_stage_convert():
    st = make_streams.Stage(comp_noise=0, stage_noise=0, input_noise=0)
    rng = np.random.default_rng(0)
    vin = np.array([-0.31, -0.07, 0.0, 0.13, 0.2, 0.29])
    for shifted in (False, True):
        d = make_streams.convert(vin, np.full(vin.size, shifted), st, rng)

        def stages(v, k, cycle):
            beta1 = st.beta1_a if cycle % 2 else st.beta1_b
            return stage.stage_residue(v, k, beta1, st.beta3)

        for row, v in zip(d, vin):
            ref, _ = stage.convert(v, stages, shifted, st.off_h, st.off_l)
            assert list(row) == ref


# ---- windows and updates ----

def window_of(true_top, true_bottom, half, log_width, density=0.5, sigma=300.0, seed=2):
    """Counts of a point whose sides blur over sigma, with a uniform input around it."""
    rng = np.random.default_rng(seed)
    span = half + (1 << log_width) + 4000
    x = rng.uniform(-span, span, int(density * 2 * span))
    z = rng.normal(0.0, sigma, x.size)
    upper = x + z > (true_top + true_bottom) / 2
    # the lower side's code is the input moved so that its edge lands on true_top
    mid = (true_top + true_bottom) / 2
    code = np.where(upper, x + (true_bottom - mid), x + (true_top - mid))
    w = estimator.Window()
    w.count(np.round(code).astype(np.int64), upper, half, 1 << log_width)
    return w


@pytest.mark.parametrize("top,bottom", [(300, -300), (-500, 700), (900, 500)])
def test_window_finds_the_overlap_and_the_centre(top, bottom):
    w = window_of(top, bottom, 1 << 11, 13)
    overlap, shift = w.edges(1 << 11, 13)
    assert abs(overlap - (top - bottom)) < 60
    assert abs(shift - (top + bottom) / 2) < 60


def test_window_edges_known_answer():
    w = estimator.Window(below=300, above=200, reference=4096)
    # 300 * 2^13 / 4096 = 600 and 200 * 2^13 / 4096 = 400 against a window of 2 x 512
    assert w.edges(512, 12) == (600 + 400 - 1024, 300 - 200)


def test_window_results_stay_inside_the_window():
    # the lower side's distance saturates the divider and is held to the window (1024)
    w = estimator.Window(below=60000, above=1, reference=3000)
    overlap, shift = w.edges(512, 12)
    assert (overlap, shift) == (1024 + 2 - 1024, 512 - 1)
    assert abs(overlap) <= 1024 and abs(shift) <= 512


def test_eta1_moves_against_the_overlap():
    assert estimator.update_eta1(34000, 800) == 34000 - 300
    assert estimator.update_eta1(34000, -800) == 34000 + 300


def test_eta3_is_bounded_and_moves_against_the_overlap():
    assert estimator.update_eta3(1000, -10) == 1640
    assert estimator.update_eta3(1000, 10) == 360
    assert estimator.update_eta3(1000, 100) == 0
    assert estimator.update_eta3(1000, -100) == estimator.E3_MAX


def test_divider_saturates_and_refuses_nonsense():
    assert estimator.divide(100, 7) == 14
    assert estimator.divide(1 << 30, 1) == estimator.QUOTIENT_MAX
    with pytest.raises(ValueError):
        estimator.divide(5, 0)


# ---- whole streams ----

E1_BOUND = 90       # 0.26 % of eta1: four times the spread seen over seeds
E3_BOUND = (0, estimator.E3_MAX)


def test_quiet_input_never_raises_cal_done():
    st = make_streams.Stage()
    n = make_streams.full_length(12) + 2000
    s = make_streams.sine_stream(n, 7, 0.05, st)
    result = estimator.run(s)
    assert not result.cal_done
    assert result.eta1 == 1 << 15 and result.eta3 == 0
    assert any("count below minimum" in event for _, event in result.log)


@pytest.mark.parametrize("beta1,beta3,seed", [(1.882, -0.040, 1), (1.870, -0.049, 2),
                                               (1.895, -0.030, 3)])
def test_estimate_from_a_noisy_stream(beta1, beta3, seed):
    # 2^17 counted conversions, 0.3 mV comparator noise: eta1 within E1_BOUND of the inverse
    # of the stage, eta3 inside its physical bounds
    st = make_streams.Stage(beta1_a=beta1, beta1_b=beta1, beta3=beta3)
    s = make_streams.uniform_stream(make_streams.full_length(12), seed, st)
    result = estimator.run(s)
    assert result.cal_done
    eta1, eta3 = st.eta
    print(f"E1 {result.eta1} against {eta1 * 2 ** 16:.0f}, E3 {result.eta3} "
          f"against {eta3 * 2 ** 19:.0f}")
    assert abs(result.eta1 - eta1 * 2 ** 16) <= E1_BOUND
    assert E3_BOUND[0] <= result.eta3 <= E3_BOUND[1]
    codes = result.codes[-2000:]
    assert codes.min() >= 0 and codes.max() <= 1023


@pytest.mark.parametrize("beta3", [-0.02, -0.045])
def test_estimate_from_a_quiet_stratified_stream(beta3):
    # no noise and evenly spread inputs: eta1 within 20 units. The shifted phase resolves
    # eta3 only to about its own bound (the residual eta1 error of the phase before it
    # moves the shifted overlap more than the cubic term does), so eta3 is held to its bounds.
    st = make_streams.Stage(beta3=beta3, comp_noise=0, stage_noise=0, input_noise=0)
    s = make_streams.stratified_stream(make_streams.full_length(12), 4, st)
    result = estimator.run(s)
    eta1, eta3 = st.eta
    print(f"E1 {result.eta1} against {eta1 * 2 ** 16:.0f}, E3 {result.eta3} "
          f"against {eta3 * 2 ** 19:.0f}")
    assert abs(result.eta1 - eta1 * 2 ** 16) <= 20
    assert E3_BOUND[0] <= result.eta3 <= E3_BOUND[1]


def test_estimate_is_not_stuck_at_its_start():
    st = make_streams.Stage(beta1_a=1.84, beta1_b=1.84)
    s = make_streams.uniform_stream(make_streams.full_length(12), 3, st)
    eta1, _ = estimator.eta(estimator.run(s).eta1, 0)
    assert eta1 == pytest.approx(1 / 1.84, rel=0.002)
    assert abs(eta1 - 34816 / 2 ** 16) > 0.008
