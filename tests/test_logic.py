"""Reading the logic testbench's results (benches/logic.py)."""
import numpy as np
import pytest

from benches import logic
from model import estimator


def test_summary_counts():
    text = "sine: cal_done 1\nFAIL noise: worst code error 3 LSB\n17 passed, 2 failed\n"
    assert logic.summary(text) == (17, 2)
    assert logic.summary("2 passed, 17 failed") == (2, 17)
    assert logic.failures(0, "17 passed, 0 failed") == 0
    assert logic.failures(1, "15 passed, 2 failed") == 2


@pytest.mark.parametrize("text", [
    "",
    "sine: cal_done 1\n",
    "17 passed, 2 failed\n17 passed, 2 failed\n",
    "17 passed, x failed\n",
    "17 passed; 2 failed\n",
    "0 passed, 0 failed\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.failures(0, text)


def test_crash_after_a_clean_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.failures(139, "12 passed, 0 failed\n")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"x\")\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.build("icarus", "broken", [source], tmp_path)
    with pytest.raises(logic.BenchError):
        logic.build("icarus", "broken", [tmp_path / "none.sv"], tmp_path)


def write_stream(path, engine_line, code_change=0):
    """Five conversions, the estimator's own codes (one moved by code_change) and engine_line."""
    rng = np.random.default_rng(1)
    d = rng.integers(-1, 2, size=(5, 14))
    stream = estimator.Stream(d, np.zeros(5, dtype=bool), np.zeros(5, dtype=bool))
    estimator.write_stream(path, stream, ["log_block 12"])
    codes = [int(c) for c in estimator.run(stream).codes]
    codes[2] += code_change
    with open(path, "a") as f:
        f.write("".join(f"# code {c}\n" for c in codes))
        if engine_line:
            f.write(engine_line + "\n")
    return path


def test_engine_result_line(tmp_path):
    path = write_stream(tmp_path / "s.txt", "# engine eta1 34821 eta3 -210 cal_done 1")
    assert logic.engine_result(path) == (34821, -210, 1)
    with pytest.raises(logic.BenchError):
        logic.engine_result(write_stream(tmp_path / "none.txt", ""))
    with pytest.raises(logic.BenchError):
        logic.engine_result(write_stream(tmp_path / "two.txt", "# engine eta1 1 eta3 2 "
                                         "cal_done 0\n# engine eta1 1 eta3 2 cal_done 0"))
    with pytest.raises(logic.BenchError):
        logic.engine_result(write_stream(tmp_path / "bad.txt", "# engine eta1 1 eta3 2"))


def test_mismatch_counts_each_differing_stream(tmp_path):
    # five conversions load nothing: the estimator ends at the defaults
    e1, e3 = estimator.DEFAULTS.e1, 0
    same = write_stream(tmp_path / "same.txt", f"# engine eta1 {e1} eta3 {e3} cal_done 0")
    eta1 = write_stream(tmp_path / "eta1.txt", f"# engine eta1 {e1 + 1} eta3 {e3} cal_done 0")
    eta3 = write_stream(tmp_path / "eta3.txt", f"# engine eta1 {e1} eta3 {e3 - 1} cal_done 0")
    done = write_stream(tmp_path / "done.txt", f"# engine eta1 {e1} eta3 {e3} cal_done 1")
    code = write_stream(tmp_path / "code.txt", f"# engine eta1 {e1} eta3 {e3} cal_done 0", 1)
    assert logic.mismatches([(same, same)]) == 0
    assert logic.mismatches([(eta1, eta1), (same, same)]) == 1
    assert logic.mismatches([(same, same), (eta3, eta3), (done, done)]) == 2
    assert logic.mismatches([(code, code), (same, same)]) == 1
    assert logic.log_block(same) == 12


def test_stream_the_estimator_refuses_fails(tmp_path):
    path = write_stream(tmp_path / "s.txt", "# engine eta1 32768 eta3 0 cal_done 0")
    lines = path.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:20] + lines[-1:]) + "\n")  # ends inside conversion 2
    with pytest.raises(logic.BenchError):
        logic.mismatches([(cut, cut)])


def test_part_that_cannot_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise logic.BenchError("verilator is not installed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "build", broken)
    assert logic.main() == 1
    out = capsys.readouterr().out
    assert "verilator_failures =" not in out and "icarus_failures =" not in out
    assert "reset_unknown =" not in out and "eta_mismatch =" not in out
