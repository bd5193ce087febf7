"""Tests of the crossing runs' parsing and judging."""
from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).parent / "cases"
GAIN = {"name": "stage_gain", "figure": "gain.stage_gain", "min": 1.80, "max": 1.99}
GM = {"name": "ota_gm", "figure": "core_ota.gm_us", "min": 210}
DECIDE = {"name": "decide", "figure": "decide.decide_ns", "max": 5}


# summary lines of signoff sim
def test_summary_gives_values_and_ranges():
    stdout = ("core_ota ff_lv: a0_db=33.49, gm_us=291.1, tiny=-1.5e-3\n"
              "gain ff_lv: stage_gain=1.862..1.877\n")
    figures = crossings.parse_summary(stdout, "core_ota", "ff_lv")
    print(figures)
    assert figures == {"a0_db": (33.49, 33.49), "gm_us": (291.1, 291.1), "tiny": (-1.5e-3, -1.5e-3)}
    assert crossings.parse_summary(stdout, "gain", "ff_lv") == {"stage_gain": (1.862, 1.877)}


def test_summary_keeps_negative_ranges_in_order():
    figures = crossings.parse_summary("sample tt_wcs: thd_db=-95.1..-72.1\n", "sample", "tt_wcs")
    assert figures["thd_db"] == (-95.1, -72.1)


def test_summary_of_another_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError, match="0 result lines"):
        crossings.parse_summary("core_ota ss_hv: gm_us=291.1\n", "core_ota", "ff_lv")


def test_missing_or_repeated_summary_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("", "gain", "tt_bcs")
    with pytest.raises(crossings.CrossingError, match="2 result lines"):
        crossings.parse_summary("gain tt_bcs: a=1\ngain tt_bcs: a=2\n", "gain", "tt_bcs")


@pytest.mark.parametrize("item", ["stage_gain=", "stage_gain=1.8x", "=1.8", "stage_gain 1.8",
                                  "stage_gain=nan", "stage_gain=1.9..1.8", "a b=1"])
def test_garbled_summary_fails(item):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary(f"gain tt_bcs: {item}\n", "gain", "tt_bcs")


# judging a row
def test_figure_inside_both_limits_passes():
    assert crossings.judge(GAIN, {"stage_gain": (1.86, 1.88)}) == (True, 1.86, "met")
    assert crossings.judge(GAIN, {"stage_gain": (1.82, 1.98)}) == (True, 1.98, "met")
    assert crossings.judge(GAIN, {"stage_gain": (1.81, 1.85)}) == (True, 1.81, "met")


@pytest.mark.parametrize("values, worst", [((1.79, 1.90), 1.79), ((1.90, 1.79 + 0.2001), 1.9901)])
def test_figure_past_either_limit_fails(values, worst):
    passed, value, words = crossings.judge(GAIN, {"stage_gain": values})
    print(words)
    assert not passed
    assert value == pytest.approx(worst)


def test_lone_limits_judge_the_right_end():
    assert crossings.judge(GM, {"gm_us": (209.9, 300.0)})[0] is False
    assert crossings.judge(GM, {"gm_us": (210.0, 300.0)}) == (True, 210.0, "met")
    assert crossings.judge(DECIDE, {"decide_ns": (0.8, 5.01)})[0] is False
    assert crossings.judge(DECIDE, {"decide_ns": (2.0, 4.99)}) == (True, 4.99, "met")


def test_missing_figure_or_run_fails():
    assert crossings.judge(GAIN, {"beta1_a": (1.9, 1.9)}) == (False, None, "stage_gain not printed")
    assert crossings.judge(GAIN, None) == (False, None, "no run")


# rows and corners from configurations
def test_rows_come_with_their_limits_and_single_runs_only():
    rows, skipped = crossings.rows_for(["gain", "core_ota"], "crossings_config.toml",
                                       ["crossings_rows.toml"], root=CASES)
    names = {r["name"]: r for r in rows}
    print(sorted(names), skipped)
    assert sorted(names) == ["ota_gm", "stage_gain"]
    assert names["stage_gain"]["min"] == 1.80 and names["stage_gain"]["max"] == 1.99
    assert names["ota_gm"]["min"] == 210
    assert skipped == ["ota_gm_sigma"]


def test_crossing_corners_are_the_configuration_own():
    names, corners = crossings.crossing_corners("crossings_config.toml", root=CASES)
    assert names == ["hot_low", "cold_high"]
    assert corners["hot_low"]["vdd"] == 1.08 and corners["cold_high"]["temp"] == -20
    assert "tt" in corners


def test_row_without_limit_missing_or_garbled_configuration_fails():
    with pytest.raises(crossings.CrossingError, match="no limit"):
        crossings.rows_for(["gain"], "crossings_nolimit.toml", [], root=CASES)
    with pytest.raises(crossings.CrossingError, match="no such configuration"):
        crossings.rows_for(["gain"], "crossings_absent.toml", [], root=CASES)
    with pytest.raises(crossings.CrossingError):
        crossings.read_config("crossings_garbled.toml", root=CASES)
    with pytest.raises(crossings.CrossingError, match="no corner of its own"):
        crossings.crossing_corners("crossings_nolimit.toml", root=CASES)


# the table and its failures
def run(bench, corner, figures, error=None):
    return {"bench": bench, "corner": corner, "figures": figures, "error": error}


def test_table_lists_failed_runs_and_misses():
    results = [run("gain", "hot_low", {"stage_gain": (1.86, 1.87)}),
               run("gain", "cold_high", {"stage_gain": (1.86, 2.01)}),
               run("core_ota", "hot_low", None, "signoff sim exited with 1: timestep too small"),
               run("core_ota", "cold_high", {"a0_db": (33.0, 33.0)})]
    table, failures = crossings.tables(results, [GAIN, GM], ["hot_low", "cold_high"],
                                       ["gain", "core_ota"])
    print(table)
    assert ("stage_gain", "cold_high", "2.01 above 1.99") in failures
    assert ("ota_gm", "hot_low", "signoff sim exited with 1: timestep too small") in failures
    assert ("ota_gm", "cold_high", "gm_us not printed") in failures
    assert len(failures) == 3
    assert "| 1.86 to 2.01 | missed at cold_high |" in table
    assert "| core_ota | a0_db | none | 33 |" in table


def test_bench_without_a_row_fails():
    _, failures = crossings.tables([run("gain", "hot_low", {"stage_gain": (1.9, 1.9)})], [],
                                   ["hot_low"], ["gain"])
    assert failures == [("gain", "-", "no row judges this bench")]


# records of earlier runs
def test_later_record_replaces_a_run_and_keeps_the_rest():
    runs = crossings.load_results([CASES / "crossings_record_a.json",
                                   CASES / "crossings_record_b.json"])
    by_corner = {r["corner"]: r for r in runs}
    assert by_corner["hot_low"]["figures"] == {"stage_gain": (1.86, 1.87)}
    assert by_corner["cold_high"]["figures"] is None
    _, failures = crossings.tables(runs, [GAIN], ["hot_low", "cold_high"], ["gain"])
    assert failures == [("stage_gain", "cold_high", "signoff sim exited with 1")]


def test_records_in_the_other_order_keep_the_miss():
    runs = crossings.load_results([CASES / "crossings_record_b.json",
                                   CASES / "crossings_record_a.json"])
    _, failures = crossings.tables(runs, [GAIN], ["hot_low"], ["gain"])
    assert failures == [("stage_gain", "hot_low", "1.7 below 1.8")]


def test_garbled_or_missing_record_fails():
    with pytest.raises(crossings.CrossingError, match="not a crossings record"):
        crossings.load_results([CASES / "crossings_record_garbled.json"])
    with pytest.raises(crossings.CrossingError, match="not a crossings record"):
        crossings.load_results([CASES / "crossings_record_absent.json"])
