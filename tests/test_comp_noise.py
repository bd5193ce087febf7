"""Tests of the model bench's reading of the comparator noise deck."""
import re
from pathlib import Path

import pytest

from benches import model, sim

CASES = Path(__file__).parent / "cases"
RECORDED = CASES / "comp_noise_tt_log.txt"
TOTAL_TT = 5.47976e-04        # comp_noise_v in the recorded log, V rms
KTC_TT = 4.48193e-04
LATCH_TT = 3.15279e-04


def edited(old, new):
    text = RECORDED.read_text()
    assert old in text
    return text.replace(old, new)


def line_of(key):
    return next(ln for ln in RECORDED.read_text().splitlines() if ln.startswith(key + " = "))


def test_recorded_log_gives_its_figures():
    found = model.read_comp_noise(RECORDED.read_text())
    print("figures", found)
    assert found["comp_noise_v"] == pytest.approx(TOTAL_TT, rel=1e-5)
    assert found["comp_ktc_v"] == pytest.approx(KTC_TT, rel=1e-5)
    assert found["comp_latch_v"] == pytest.approx(LATCH_TT, rel=1e-5)
    assert 0 < found["ktc_change"] < 0.01


def test_total_must_be_the_sum_of_its_parts():
    # a total equal to one part, or to the plain sum, is not the root-sum-square
    for wrong in (KTC_TT, KTC_TT + LATCH_TT):
        with pytest.raises(sim.SimError, match="root-sum-square"):
            model.read_comp_noise(edited(line_of("comp_noise_v"), f"comp_noise_v = {wrong:g}"))


def test_sampled_part_must_settle_in_band():
    # 1.5 % more from 100 GHz to 1 THz fails, 0.5 % passes
    for change, fails in ((1.015, True), (1.005, False)):
        text = edited(line_of("comp_ktc_1t_v"), f"comp_ktc_1t_v = {KTC_TT * change:.6g}")
        if fails:
            with pytest.raises(sim.SimError, match="sampled noise changes by 1.50 %"):
                model.read_comp_noise(text)
        else:
            assert model.read_comp_noise(text)["ktc_change"] == pytest.approx(0.005, rel=1e-3)


def test_parameter_row_names_the_deck():
    found = model.read_comp_noise(RECORDED.read_text())
    key, value, source = model.comp_noise_row(found)
    print("row", key, value, source)
    assert key == "comp_noise" and value == pytest.approx(TOTAL_TT, rel=1e-5)
    assert "benches/comp_noise.sp" in source and ".noise estimate at this corner" in source
    assert "0.5480 mV" in source
    assert "comp_noise" not in {row[0] for row in model.TYPED}


def sizes(path, names):
    """{name: 'w=.. l=.. ng=..'} of the named device lines (case-insensitive)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            out[words[0].lower()] = " ".join(w for w in words if re.match(r"(w|l|ng)=", w))
    return out


def test_deck_pair_is_the_comparator_pair():
    deck = sizes(model.ROOT / "benches/comp_noise.sp", {"xp1", "xp2", "xp0"})
    cell = sizes(model.ROOT / "cells/comp.spice", {"xm1", "xm2", "xm0"})
    print("deck", deck, "cell", cell)
    assert len(deck) == 3 and len(cell) == 3
    assert [deck["xp1"], deck["xp2"], deck["xp0"]] == [cell["xm1"], cell["xm2"], cell["xm0"]]
