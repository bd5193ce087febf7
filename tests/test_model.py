"""The SystemVerilog model against the stage equations of model/stage.py."""
import numpy as np
import pytest

from benches import logic
from model import stage

SOURCES = ["tb/puck_model_tb.sv", "model/puck_adc.sv", "rtl/puck_seq.sv"]
CHECK = logic.ROOT / "tests/cases/model_check.txt"


OPTIONAL = {"dac_zero_a": 0.0, "dac_zero_b": 0.0}


def read_params(path):
    params = dict(OPTIONAL)
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            params[key] = float(value)
    return params


def write_params(path, **changes):
    text = []
    for line in CHECK.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else None
        text.append(f"{key} {changes.pop(key)}" if key in changes else line)
    text += [f"{key} {changes.pop(key)}" for key in list(changes) if key in OPTIONAL]
    assert not changes, f"unknown parameters {changes}"
    path.write_text("\n".join(text) + "\n")
    return path


@pytest.fixture(scope="module", params=logic.SIMULATORS)
def model(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    print(f"building the model harness in {request.param}")
    return logic.build(request.param, "puck_model_tb", SOURCES, folder), folder


def run_model(model, params, inputs):
    """Decisions D1..D14 and residues R1..R13 of each (vin, shifted, slope) input."""
    run_cmd, folder = model
    path = folder / "inputs.txt"
    path.write_text("".join(f"{v:.17e} {int(s)} {d:.17e}\n" for v, s, d in inputs))
    code, text = logic.simulate(run_cmd, {"inputs": path, "params": params}, folder / "run.log")
    assert code == 0, text[-500:]
    rows = {"D": {}, "R": {}}
    for line in text.splitlines():
        word = line.split()
        if word and word[0] in rows:
            rows[word[0]][int(word[1])] = [float(x) for x in word[2:]]
    out = [(list(map(int, rows["D"][c])), rows["R"][c]) for c in range(len(inputs))]
    assert all(len(d) == 14 and len(r) == 13 for d, r in out)
    return out


def reference(p, inputs):
    """The model's equations in Python: stage.stage_residue and stage.decide, with the memory,
    cycle-1 and lag terms carried from one conversion to the next."""
    vref = p["vref"]

    def stage_of(set_b, v, k, prior, cycle1):
        g = p["beta1_b"] if set_b else p["beta1_a"]
        c = p["c_b"] if set_b else p["c_a"]
        if cycle1:
            g, c = g * (1 + p["cycle1_gain"]), c + p["cycle1_offset"]
        zero = p["dac_zero_b"] if set_b else p["dac_zero_a"]
        return stage.stage_residue(v, k, g, p["beta3"], p["eps"], c, vref, zero) + p["mu"] * prior

    def decide(v, shifted=False):
        return stage.decide(v, shifted, p["offset_h"], p["offset_l"], vref)

    held, prior, residue, out = {0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0}, 0.0, []
    for vin, shifted, slope in inputs:
        tau = p["lag0"] + p["lag1"] * vin + p["lag2"] * vin ** 2
        sample = vin - tau * slope + p["mu_in"] * held[0]
        d, r = [decide(vin, shifted)], []
        residue = stage_of(0, sample, d[0], 0.0, True)
        held[0], prior[1], held[1] = (residue + d[0] * vref) / 2, held[1], residue
        r.append(residue)
        for cycle in range(2, 14):
            d.append(decide(residue))
            s, o = (1, 0) if cycle % 2 == 0 else (0, 1)
            residue = stage_of(s, held[s], d[-1], prior[s], False)
            held[s], prior[o], held[o] = (residue + d[-1] * vref) / 2, held[o], residue
            r.append(residue)
        d.append(decide(residue))
        out.append((d, r))
    return out


def inputs_over_range(n, seed):
    rng = np.random.default_rng(seed)
    return [(v, s, 0.0) for v, s in zip(rng.uniform(-0.5, 0.5, n), rng.integers(0, 2, n))]


def compare(got, want):
    for c, ((d_got, r_got), (d_want, r_want)) in enumerate(zip(got, want)):
        assert d_got == d_want, f"conversion {c}: decisions {d_got} != {d_want}"
        err = np.max(np.abs(np.array(r_got) - np.array(r_want)))
        assert err < 1e-6, f"conversion {c}: residues differ by {err * 1e6:.3f} uV"


def test_residues_match_stage_convert(model):
    p = read_params(CHECK)
    inputs = inputs_over_range(60, 11) + [(0.49, 1, 0.0), (-0.49, 0, 0.0), (0.0, 1, 0.0)]
    got = run_model(model, CHECK, inputs)

    def stages(v, k, cycle):
        g, c = (p["beta1_a"], p["c_a"]) if cycle % 2 else (p["beta1_b"], p["c_b"])
        if cycle == 1:
            g, c = g * (1 + p["cycle1_gain"]), c + p["cycle1_offset"]
        return stage.stage_residue(v, k, g, p["beta3"], p["eps"], c, p["vref"])

    want = [stage.convert(v, stages, bool(s), p["offset_h"], p["offset_l"], p["vref"])
            for v, s, _ in inputs]
    compare(got, want)
    compare(got, reference(p, inputs))
    # the codes rebuilt from the model's decisions sit at the ideal codes
    e1, e3 = stage.inverse((p["beta1_a"] + p["beta1_b"]) / 2, p["beta3"])
    errors = [stage.to_code(stage.rebuild(d, e1, e3)) - stage.ideal_code(v)
              for (d, _), (v, _, _) in zip(got, inputs)]
    assert max(abs(e) for e in errors) <= 2


def test_memory_and_lag_terms(model, tmp_path):
    # memory carries a residue's error into the next conversion, amplified about mu G^13 / 2,
    # so mu stays below 1e-3 here to keep rounding from growing from one conversion to the next
    path = write_params(tmp_path / "memory.txt", mu=2e-4, mu_in=1e-4, lag0=20e-9,
                        lag1=-5e-9, lag2=80e-9, dac_zero_a=4e-4, dac_zero_b=-3e-4)
    p = read_params(path)
    rng = np.random.default_rng(5)
    inputs = [(v, s, d) for (v, s, _), d in
              zip(inputs_over_range(40, 7), rng.uniform(-2e5, 2e5, 40))]
    got = run_model(model, path, inputs)
    compare(got, reference(p, inputs))
    # each term moves the residues by far more than 1 uV
    for term in ("mu", "mu_in", "lag0", "lag1", "lag2", "dac_zero_a", "dac_zero_b"):
        p_without = dict(p, **{term: 0.0})
        moved = max(abs(x - y) for a, b in zip(got, reference(p_without, inputs))
                    for x, y in zip(a[1], b[1]))
        assert moved > 10e-6, f"{term} moves R1 by {moved * 1e6:.2f} uV only"


def test_noise_has_its_rms(model, tmp_path):
    inputs = [(0.1, 0, 0.0)] * 300
    amp = run_model(model, write_params(tmp_path / "amp.txt", amp_noise=1e-3), inputs)
    ktc = run_model(model, write_params(tmp_path / "ktc.txt", ktc_noise=1e-3), inputs)
    p = read_params(CHECK)
    gain = p["beta1_a"] * (1 + p["cycle1_gain"])
    assert np.std([r[0] for _, r in amp]) == pytest.approx(1e-3, rel=0.15)
    assert np.std([r[0] for _, r in ktc]) == pytest.approx(gain * 1e-3, rel=0.15)


def test_capacitor_mismatch_has_its_sigma(model, tmp_path):
    # 100 %um per unit makes sigma(Cs/Cf) 100x the kit's, so one conversion per seed shows it
    p = read_params(CHECK)
    sigma = 0.01 * 100 / np.sqrt(4 * 12.86 ** 2)
    gain = p["beta1_a"] * (1 + p["cycle1_gain"])
    deltas = []
    for seed in range(1, 41):
        path = write_params(tmp_path / f"cap{seed}.txt", cap_match=100, seed_mismatch=seed)
        (_, r), = run_model(model, path, [(0.1, 0, 0.0)])
        deltas.append(2 * ((r[0] - p["c_a"] - p["cycle1_offset"] - p["beta3"] * 1e-3)
                           / (gain * 0.1) - 1))
    assert np.std(deltas) == pytest.approx(sigma, rel=0.3)
    assert abs(np.mean(deltas)) < 0.5 * sigma


@pytest.mark.parametrize("change", ["drop beta3", "beta3 -0.04x", "gain 1.9", "garbage"])
def test_bad_parameter_file_fails(model, tmp_path, change):
    lines = CHECK.read_text().splitlines()
    if change == "drop beta3":
        lines = [ln for ln in lines if not ln.startswith("beta3 ")]
    elif change == "beta3 -0.04x":
        lines = [change if ln.startswith("beta3 ") else ln for ln in lines]
    else:
        lines.append(change)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    run_cmd, folder = model
    inputs = folder / "inputs.txt"
    inputs.write_text("0.1 0 0\n")
    code, text = logic.simulate(run_cmd, {"inputs": inputs, "params": path}, folder / "bad.log")
    assert code != 0 and "done" not in text


def test_missing_parameter_file_fails(model, tmp_path):
    run_cmd, folder = model
    inputs = folder / "inputs.txt"
    inputs.write_text("0.1 0 0\n")
    code, text = logic.simulate(run_cmd, {"inputs": inputs, "params": tmp_path / "none.txt"},
                                folder / "none.log")
    assert code != 0 and "done" not in text
