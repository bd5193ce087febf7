"""Tests of the model bench's reading of the noise decks."""
import math
from pathlib import Path

import pytest

from benches import model, sim

CASES = Path(__file__).parent / "cases"
RECORDED = CASES / "noise_tt_log.txt"
HELD_TT = 1.53248e-04         # held_total_10g in the recorded log, V rms
PARTS = CASES / "noise_parts_small.txt"
PARTS_LEAK = CASES / "noise_parts_small_leak.txt"


def test_recorded_log_gives_its_totals():
    totals = model.read_noise(RECORDED.read_text())
    print("totals", totals)
    assert totals["held_total_10g"] == pytest.approx(HELD_TT, rel=1e-3)
    assert set(totals) == set(model.NOISE_TOTALS)


# Both decks' logs are read by model.read_totals: (reader, recorded log, the figure scaled to
# another unit, a figure to drop, repeat and garble, its garbled value, a figure whose "=" is lost)
DECKS = {
    "noise": (model.read_noise, RECORDED, "held_total_10g", "onoise_total_100g", "nan(ind)",
              "held_total_10g"),
    "comp_noise": (model.read_comp_noise, CASES / "comp_noise_tt_log.txt", "comp_noise_v",
                   "comp_latch_v", "3.1e-4V", "comp_noise_v"),
}


def line_of(log, key):
    return next(ln for ln in log.read_text().splitlines() if ln.startswith(key + " = "))


def replaced(log, old, new):
    text = log.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("scale", [1e3, 1e-3])
def test_total_in_another_unit_fails(deck, scale):
    read, log, key, *_ = DECKS[deck]
    line = line_of(log, key)
    value = float(line.split("=")[1])
    with pytest.raises(sim.SimError, match="outside"):
        read(replaced(log, line, f"{key} = {value * scale:g}"))


@pytest.mark.parametrize("deck", DECKS)
def test_missing_repeated_or_garbled_total_fails(deck):
    read, log, _, key, garbled, other = DECKS[deck]
    line = line_of(log, key)
    with pytest.raises(sim.SimError, match=f"no {key}"):
        read(replaced(log, line, ""))
    with pytest.raises(sim.SimError, match="twice"):
        read(replaced(log, line, line + "\n" + line))
    with pytest.raises(sim.SimError, match="not a number"):
        read(replaced(log, line, f"{key} = {garbled}"))
    with pytest.raises(sim.SimError, match=f"no {other}"):
        read(replaced(log, f"{other} = ", f"{other} := "))
    with pytest.raises(sim.SimError):
        read("")


def test_convergence_limit_on_both_sides():
    rms = 100e-6
    # 0.5 % more rms from the wider band passes, 1.5 % fails
    wide_ok = math.sqrt(rms ** 2 * (1.005 ** 2 - 1) + 120e-6 ** 2)
    wide_bad = math.sqrt(rms ** 2 * (1.015 ** 2 - 1) + 120e-6 ** 2)
    assert model.converged(rms, 120e-6, wide_ok) == pytest.approx(0.005, rel=1e-6)
    with pytest.raises(sim.SimError, match="changes by 1.50 %"):
        model.converged(rms, 120e-6, wide_bad)


def test_generators_add_up_and_device_entries_are_left_out():
    total, found = model.generators(PARTS)
    print("generators", found)
    assert total == 2e-4
    assert len(found) == 8          # both flicker entries, the resistor's two, rrefp's one
    assert "n.xo.xm1.nsg13_lv_nmos" not in found
    assert found["n.xsw.x55.nsg13_lv_pmos_ibs"] == 6e-5


def test_leakage_taken_from_the_later_start():
    rms, shares = model.residue_noise(PARTS, PARTS_LEAK)
    print("rms", rms, "shares", shares)
    # ota 2.08e-8 and the switch's channel 1e-8 from 60 Hz, its leakage 4e-10 from 180 kHz,
    # the bias resistor 5.6e-9: 3.68e-8 V^2
    assert rms == pytest.approx(math.sqrt(3.68e-8), rel=1e-6)
    assert shares["ota"] == pytest.approx(2.08 / 3.68, rel=1e-6)
    assert shares["sw"] == pytest.approx(1.04 / 3.68, rel=1e-6)
    assert shares["bias"] == pytest.approx(0.56 / 3.68, rel=1e-6)
    assert shares["leakage"] == pytest.approx(0.04 / 3.68, rel=1e-6)
    # the files given the other way round take the leakage from 60 Hz and the rest from 180 kHz
    rms_swapped, _ = model.residue_noise(PARTS_LEAK, PARTS)
    assert rms_swapped == pytest.approx(math.sqrt(3.05e-8 - 4e-10 + 3.6e-9), rel=1e-6)


def test_bad_generator_files_fail(tmp_path):
    text = PARTS.read_text()
    cases = {
        "negative": text.replace("_idid = 1.0000000000e-04", "_idid = -1.0000000000e-04"),
        "nan": text.replace("_idid = 1.0000000000e-04", "_idid = nan"),
        "short": text.replace("onoise_total_n.xo.xm1.nsg13_lv_nmos_idid = 1.2000000000e-04\n", ""),
        "garbled": text.replace("_ibs = 6.0000000000e-05", "_ibs 6.0000000000e-05"),
        "no total": text.replace("onoise_total = 2.0000000000e-04\n", ""),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text(body)
        print("case", name)
        with pytest.raises(sim.SimError):
            model.generators(path)
    with pytest.raises(sim.SimError, match="no per-device noise"):
        model.generators(tmp_path / "absent.txt")
    other = tmp_path / "other.txt"
    other.write_text(text.replace("n.xsw.x55.", "n.xsw.x56."))
    with pytest.raises(sim.SimError, match="other generators"):
        model.residue_noise(PARTS, other)


def test_parameter_row_names_the_deck():
    key, value, source = model.noise_row({"held": (1.2e-4, {}), "out": (1.5e-4, {})})
    assert key == "amp_noise" and value == 1.2e-4
    assert "benches/noise.sp" in source and ".noise estimate at this corner" in source
    assert "amp_noise" not in {row[0] for row in model.TYPED}
