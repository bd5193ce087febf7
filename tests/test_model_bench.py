"""Tests of the model bench's own reading and arithmetic: records, lag, parameters, figures."""
import math

import numpy as np
import pytest

from benches import model, sim
from model import estimator, stage

CASES = model.ROOT / "tests/cases"


def write_record(path, d, e1=34843, e3=256, count=None, cycles=model.RECORD_CYCLES, done=1,
                 shape="sine", sh=None):
    count = len(d) if count is None else count
    sh = np.zeros(len(d), dtype=int) if sh is None else sh
    lines = [f"# record {count} cycles {cycles} log_block 12 calibrated on {shape}",
             f"# engine eta1 {e1} eta3 {e3} cal_done {done} after 131393 conversions"]
    lines += [" ".join(str(int(v)) for v in [s] + list(row)) for s, row in zip(sh, d)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_decisions(gain, beta3=0.0, count=model.RECORD, cycles=model.RECORD_CYCLES, peak=0.446):
    """D1..D14 of a coherent sine through a noise-free stage."""
    vin = peak * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.2)
    return np.array([stage.convert(v, lambda v, k, c: stage.stage_residue(v, k, gain, beta3))[0]
                     for v in vin])


@pytest.fixture(scope="module")
def decisions():
    return sine_decisions(1.88)


def test_record_reads_heads_and_decisions(tmp_path, decisions):
    rec = model.Record(write_record(tmp_path / "r.txt", decisions[:100], count=100))
    assert (rec.count, rec.cycles, rec.log_block, rec.shape) == (100, model.RECORD_CYCLES, 12, "sine")
    assert (rec.e1, rec.e3, rec.took) == (34843, 256, 131393)
    assert rec.d.shape == (100, 14) and np.array_equal(rec.d, decisions[:100])


@pytest.mark.parametrize("garble", ["missing", "no head", "short line", "bad decision",
                                    "count", "shifted"])
def test_garbled_record_fails(tmp_path, decisions, garble):
    path = write_record(tmp_path / "r.txt", decisions[:50], count=50)
    lines = path.read_text().splitlines()
    if garble == "missing":
        path = tmp_path / "none.txt"
    elif garble == "no head":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif garble == "short line":
        path.write_text("\n".join(lines[:5] + [lines[5][:-2]] + lines[6:]) + "\n")
    elif garble == "bad decision":
        path.write_text("\n".join(lines[:5] + [lines[5][:-1] + "2"] + lines[6:]) + "\n")
    elif garble == "count":
        path.write_text("\n".join(lines[:-1]) + "\n")
    elif garble == "shifted":
        write_record(path, decisions[:50], count=50, sh=np.eye(1, 50, 3, dtype=int)[0])
    with pytest.raises(sim.SimError):
        model.Record(path)


def test_figures_of_a_known_stage(tmp_path, decisions):
    e1 = round(65536 / 1.88)
    sine = model.Record(write_record(tmp_path / "s.txt", decisions, e1=e1, e3=0))
    noise = model.Record(write_record(tmp_path / "n.txt", decisions, e1=e1, e3=0, shape="noise"))
    final = model.Record(write_record(tmp_path / "f.txt", decisions, e1=e1 - 150, e3=0))
    fig = model.figures(sine, noise, final)
    names = [n for n, _ in fig]
    assert names.count("sndr_db") == 2
    got = dict(fig)
    # the calibrated noise-free stage is held by 10-bit rounding: 6.02 x 10 + 1.76 - 1 dB
    assert got["sndr_db"] == pytest.approx(60.96, abs=0.5)
    # radix 2 on a 1.88 stage is far worse, and the gain figure is the difference
    assert got["sndr_radix2_db"] < 45
    assert got["sndr_gain_db"] == pytest.approx(got["sndr_db"] - got["sndr_radix2_db"], abs=1e-9)
    # coefficients 0.4 % apart give a worse record than the right ones, seen as a positive step
    assert got["sndr_final_db"] < got["sndr_db"] - 1
    assert got["settle_db"] == pytest.approx(got["sndr_db"] - got["sndr_final_db"], abs=1e-9)
    assert got["eta1"] == pytest.approx(e1 / 65536)


def test_settle_is_the_size_of_the_step_in_both_orders(tmp_path, decisions):
    e1 = round(65536 / 1.88)
    good = model.Record(write_record(tmp_path / "g.txt", decisions, e1=e1, e3=0))
    off = model.Record(write_record(tmp_path / "o.txt", decisions, e1=e1 - 150, e3=0))
    one = dict(model.figures(good, good, off))["settle_db"]
    other = dict(model.figures(off, off, good))["settle_db"]
    assert one > 1 and one == pytest.approx(other, abs=1e-9)


def test_uncalibrated_record_keeps_radix_2_codes(tmp_path, decisions):
    rec = model.Record(write_record(tmp_path / "r.txt", decisions[:64], count=64, e1=32768, e3=0,
                                    done=0))
    assert not rec.done
    assert np.array_equal(rec.codes(), estimator.radix2_code(decisions[:64]))
    assert rec.coefficients() == (estimator.DEFAULTS.e1, 0)
    done = model.Record(write_record(tmp_path / "d.txt", decisions))
    rec = model.Record(write_record(tmp_path / "n.txt", decisions, e1=32768, e3=0, done=0))
    fig = dict(model.figures(done, rec, done))
    assert fig["cal_done"] == 0
    assert dict(model.figures(done, done, done))["cal_done"] == 1


def test_record_codes_follow_the_estimator(tmp_path, decisions):
    rec = model.Record(write_record(tmp_path / "r.txt", decisions[:64], count=64, e1=34843, e3=256))
    coef = estimator.Coefficients.derive(34843, 256)
    assert np.array_equal(rec.codes(), estimator.to_code(estimator.rebuild(decisions[:64], coef)))
    assert np.array_equal(rec.radix2(), estimator.radix2_code(decisions[:64]))


def test_deck_params_read_units_and_refuse_unknown_ones(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.param a = 4u\n.param b = 31\n.param c = {a * 2}\n.param d=50p\n")
    assert model.deck_params(deck) == {"a": 4e-6, "b": 31.0, "d": 50e-12}
    deck.write_text("title\n.param a = 4q\n")
    with pytest.raises(ValueError):
        model.deck_params(deck)
    params = model.deck_params(model.ROOT / "benches/sample.sp")
    assert params["nconv"] == 64 and params["ncycles"] == 31 and params["tconv"] == 4e-6


def test_lag_from_a_sample_file(tmp_path):
    params = model.deck_params(model.ROOT / "benches/sample.sp")
    count, cycles = int(params["nconv"]), int(params["ncycles"])
    peak = 2 * params["amp"]
    omega = 2 * math.pi * cycles / (count * params["tconv"])
    phase = 2 * math.pi * cycles * np.arange(count) / count
    tau = 1.5e-9 + 40e-12 * peak * np.sin(phase)
    held = peak * np.sin(phase - omega * tau)
    path = tmp_path / "sample.txt"
    path.write_text(f"cycles {cycles} samples {count}\n" + "".join(f"{v:.12e}\n" for v in held))
    fit = model.lag_fit(path, params)
    assert fit["lag0"] == pytest.approx(1.5e-9, rel=1e-3)
    assert fit["lag1"] == pytest.approx(40e-12, rel=0.03)
    with pytest.raises(sim.SimError):
        model.lag_fit(tmp_path / "none.txt", params)
    with pytest.raises(sim.SimError):
        model.lag_fit(path, dict(params, ncycles=29))
    with pytest.raises(sim.SimError):
        model.lag_fit(CASES / "sample_garbled.txt", params)


def test_parameter_file_holds_every_key_of_the_model(tmp_path):
    fit = dict(beta1=1.88, beta3=-0.04, eps=1e-3, c=1e-4, zero=2e-4, mu=5e-4, mu_in=1e-4, cycle1_gain=-1e-3,
               cycle1_offset=2e-4, points=35, rms_all=1e-4, rms=1e-4, left_out=0)
    lag = dict(lag0=1.6e-9, lag1=1e-11, lag2=-1e-10, rms=1e-5, gain=1.0, offset=0.0)
    rows = model.parameters({"A": fit, "B": dict(fit, beta1=1.87)}, lag,
                            {"held": (1.2e-4, {}), "out": (1.5e-4, {})},
                            {"comp_noise_v": 5.5e-4, "comp_ktc_v": 4.5e-4, "comp_latch_v": 3.2e-4})
    path = model.write_parameters(tmp_path / "p.txt", "tt", rows)
    want = {line.split()[0] for line in (CASES / "model_tt.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    got = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            got[key] = float(value)
    assert set(got) == want | {"dac_zero_a", "dac_zero_b"}
    assert got["beta1_b"] == 1.87 and got["mu"] == 5e-4 and got["lag2"] == -1e-10
    # every parameter line follows a comment that names its source
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        if not line.startswith("#"):
            assert lines[i - 1].startswith("# ") and len(lines[i - 1]) > 8
