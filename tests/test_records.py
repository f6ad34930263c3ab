# Records and the failure-mode bench

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import failure_modes  # noqa: E402
import ligain_sim as sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


def test_summary_known_spread():
    print("checking mean and sample sigma of 1, 2, 3, 4")
    stats = common.summary([4.0, 1.0, 3.0, 2.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(1.2909944)
    assert (stats["least"], stats["greatest"]) == (1.0, 4.0)


def test_summary_sigma_scales_and_ignores_sign():
    print("checking that doubling the values doubles sigma, and negating them keeps it")
    base = common.summary([0.1, -0.3, 0.2, 0.4])
    assert common.summary([0.2, -0.6, 0.4, 0.8])["sigma"] == pytest.approx(2 * base["sigma"])
    negated = common.summary([-0.1, 0.3, -0.2, -0.4])
    assert negated["sigma"] == pytest.approx(base["sigma"])
    assert negated["mean"] == pytest.approx(-base["mean"])
    assert (negated["least"], negated["greatest"]) == (-0.4, 0.3)


def test_summary_needs_two_values():
    print("checking that one value gives no spread")
    with pytest.raises(common.RecordError):
        common.summary([6.0])


def test_values_and_status_read():
    print("reading signoff's values and table")
    rows = common.values(CASES / "run")
    assert rows[1]["row"] == "current_mismatch" and rows[1]["value"] == pytest.approx(6.10)
    assert rows[2]["value"] == pytest.approx(-4.0)
    table = common.status(CASES / "run")
    entry = table["Chain supply current after trim, fixed-seed mismatch samples (transistors)"]
    assert entry["Status"] == "met on the schematic"
    assert entry["Where"] == "tt sample 1"


def test_garbled_and_missing_records_fail():
    print("checking that garbled or missing records fail")
    with pytest.raises(common.RecordError, match="garbled"):
        common.values(CASES / "garbled")
    with pytest.raises(common.RecordError, match="garbled"):
        common.status(CASES / "garbled")
    with pytest.raises(common.RecordError, match="garbled"):
        common.printed(CASES / "garbled" / "command.log")
    with pytest.raises(common.RecordError, match="missing"):
        common.values(CASES / "absent")
    with pytest.raises(common.RecordError, match="missing"):
        common.printed(CASES / "absent" / "command.log")


def test_printed_figures():
    print("reading a bench's printed figures and skipping its progress lines")
    figures = common.printed(CASES / "run" / "command.log")
    assert figures == {"trim_code": 12, "current_ma": pytest.approx(5.93135),
                       "untrimmed_error_pct": pytest.approx(-6.87817)}


def test_current_error_sign_and_scale():
    print("checking the chain current error against the trim pins' current, both orders")
    assert failure_modes.error_pct(5.0, 4.0) == pytest.approx(25.0)
    assert failure_modes.error_pct(4.0, 5.0) == pytest.approx(-20.0)
    assert failure_modes.error_pct(4.85186, 4.84462) == pytest.approx(0.149444, rel=1e-4)
    with pytest.raises(sim.BenchError):
        failure_modes.error_pct(1.0, 0.0)


def test_logic_levels():
    print("reading logic levels against the supply")
    assert failure_modes.logic(1.79, 1.8) == 1
    assert failure_modes.logic(0.01, 1.8) == 0
    assert failure_modes.logic(0.95, 1.8) == 1
    assert failure_modes.logic(0.85, 1.8) == 0
    with pytest.raises(sim.BenchError):
        failure_modes.logic(5.0, 1.8)


def test_code_from_pins():
    print("reading trim_code from its pins, MSB first")
    levels = {"q4_end": 1.8, "q3_end": 0.0, "q2_end": 0.0, "q1_end": 1.8, "q0_end": 1.8}
    assert failure_modes.code_at(levels, "end", 1.8) == 19
    with pytest.raises(KeyError):
        failure_modes.code_at({"q4_end": 1.8}, "end", 1.8)


def test_late_parameters_follow_the_harness():
    print("checking that the second edges and the reference current are set after the harness")
    settings = {"SIGNOFF_NETLIST": str(CASES / "netlist.spice"), "SIGNOFF_HEADER": "header.spice"}
    text = failure_modes.deck(settings, dict(failure_modes.base(1.8, 5), iref_dc=0, toff="4.6u"))
    harness = text.index(".param toff=1 tgap=1u")
    late = text.rindex(".param ")
    assert late > harness
    assert "iref_dc=0" in text[late:] and "toff=4.6u" in text[late:]
    assert "b2=1" in text[:harness] and "b0=1" in text[:harness] and "b1=0" in text[:harness]


def test_status_keeps_escaped_pipes():
    print("reading a row whose text holds escaped pipes")
    entry = common.status(CASES / "run")["Rollett |delta| from 0.1 to 10 GHz, highest (locked row delta)"]
    assert entry["Worst"] == "0.99867"
    assert entry["Unit"] == ""
    assert entry["Where"] == "ss_hot_low_rc"


def test_figure_in_deck_log():
    print("reading one figure from a deck's log, and failing on a repeated or missing one")
    assert common.figure_in(CASES / "run" / "run.log", "offset_mv") == pytest.approx(-0.04781222)
    assert common.figure_in(CASES / "run" / "run.log", "offset_low_cm_mv") == pytest.approx(-0.04834008)
    with pytest.raises(common.RecordError):
        common.figure_in(CASES / "garbled" / "run.log", "offset_mv")
    with pytest.raises(common.RecordError):
        common.figure_in(CASES / "run" / "run.log", "offset_high_cm_mv")


def test_mismatch_run_names_and_drift():
    print("checking the mismatch record's run names and its drift from 27 C")
    import mismatch
    assert mismatch.RUN.fullmatch("tt_temp_-40.0_sample_12").groups()[:2] == ("-40.0", "12")
    assert mismatch.RUN.fullmatch("tt_sample_3").group(2) == "3"
    assert mismatch.RUN.fullmatch("tt_temp_125.0") is None
    samples = {27: {1: {"current_ma": 6.0}, 2: {"current_ma": 5.9}},
               -40: {1: {"current_ma": 6.06}, 2: {"current_ma": 5.9}},
               125: {1: {"current_ma": 5.94}, 2: {"current_ma": 5.959}}}
    lines = mismatch.drift_lines(samples)
    cold = next(line for line in lines if line.startswith("| -40 C"))
    hot = next(line for line in lines if line.startswith("| 125 C"))
    assert "+0.00% | +1.00%" in cold
    assert "-1.00% | +1.00%" in hot


# Whole circuit at the crossings
WHOLE = {
    "library": {"cells": ["ligain_core", "ligain_ind"]},
    "cell": [{"name": "ligain_core", "layout": "build/layout/ligain_core.gds", "parasitics": "c"}],
    "bench": [{"name": "trimmed", "command": "build/venv/bin/python benches/trimmed.py",
               "cell": ["ligain_core", "ligain_ind", "sky130_fd_sc_hd__inv_1"]}],
    "spec": [{"name": "s21", "figure": "trimmed.s21_db", "min": 12, "unit": "dB", "at": {"temp": [-40, 27, 125]},
              "about": "S21 after trim"},
             {"name": "current", "figure": "trimmed.current_ma", "min": 5.64, "max": 6.36, "unit": "mA",
              "at": {"temp": [-40, 27, 125]}, "about": "Chain current after trim"}],
}
CROSSINGS = [{"name": "ss_hot_low_rc"}, {"name": "ff_cold_high_rc"}]
STAMP = {"command": "signoff sim records/ligain_crossings_trimmed.toml trimmed", "start": "2027-01-04T10:00:00",
         "commit": "abc1234", "dirty": False, "wall_minutes": 30.0, "exit": 0}
VERDICTS = {"S21 after trim": {"Status": "met on the schematic", "Worst": "13.1", "Where": "ss_hot_low_rc temp=125"},
            "Chain current after trim": {"Status": "met on the schematic", "Worst": "5.9",
                                         "Where": "ss_hot_low_rc temp=-40"}}


def whole_rows(s21):
    rows = []
    for (corner, temp), value in s21.items():
        rows.append({"row": "s21", "where": f"{corner} temp={temp}", "value": value})
        rows.append({"row": "current", "where": f"{corner} temp={temp}", "value": 6.0})
    return rows


def whole_page(s21):
    import crossings
    return crossings.whole_circuit(WHOLE, CROSSINGS, whole_rows(s21), VERDICTS, STAMP, {"ligain_core"})


def even_s21(low, high):
    points = [(corner["name"], temp) for corner in CROSSINGS for temp in (-40, 27, 125)]
    values = {point: (low + high) / 2 for point in points}
    values[points[0]] = low
    values[points[-1]] = high
    return values


def test_crossing_lists_in_text():
    print("checking lists of one, two and three items in running text")
    import crossings
    assert crossings.words(["a"]) == "a"
    assert crossings.words(["a", "b"]) == "a and b"
    assert crossings.words(x for x in ["a", "b", "c"]) == "a, b and c"


def test_crossing_places_read():
    print("reading the crossing and temperature of a whole-circuit figure")
    import crossings
    names = ["ss_hot_low_rc", "ff_cold_high_rc"]
    assert crossings.point_of("ss_hot_low_rc temp=-40", names) == ("ss_hot_low_rc", -40.0)
    assert crossings.point_of("ff_cold_high_rc temp=125.0", names) == ("ff_cold_high_rc", 125.0)
    for where in ["ss_hot_low_rc", "tt temp=27", "ss_hot_low_rc temp=hot", "ss_hot_low_rc vdd=1.8"]:
        with pytest.raises(common.RecordError):
            crossings.point_of(where, names)


def test_crossing_spread_known():
    print("checking the whole circuit's S21 spread over six points")
    import crossings
    s21 = even_s21(13.13, 17.15)
    result = crossings.spread(s21, list(s21))
    assert result["spread"] == pytest.approx(4.02)
    assert result["least"] == (13.13, ("ss_hot_low_rc", -40))
    assert result["greatest"] == (17.15, ("ff_cold_high_rc", 125))
    assert result["missing"] == [] and result["count"] == 6


def test_crossing_spread_either_order():
    print("checking that the spread and its ends do not depend on which point is higher")
    import crossings
    points = [("ss_hot_low_rc", 27.0), ("ff_cold_high_rc", 27.0)]
    rising = crossings.spread(dict(zip(points, [13.5, 16.0])), points)
    falling = crossings.spread(dict(zip(points, [16.0, 13.5])), points)
    assert rising["spread"] == pytest.approx(2.5) and falling["spread"] == pytest.approx(2.5)
    assert rising["least"][1] == points[0] and rising["greatest"][1] == points[1]
    assert falling["least"][1] == points[1] and falling["greatest"][1] == points[0]


def test_crossing_spread_over_limit_is_a_miss():
    print("checking that a 4.02 dB spread is listed under the misses with its ends")
    text, misses = whole_page(even_s21(13.13, 17.15))
    assert any("spread of 4.02 dB, over" in line for line in text)
    miss = next(miss for miss in misses if "spreads 4.02 dB" in miss)
    assert "13.13 dB in ss_hot_low_rc at -40 C" in miss and "17.15 dB in ff_cold_high_rc at 125 C" in miss


def test_crossing_spread_within_limit():
    print("checking that a 3.5 dB spread is stated as within and leaves no miss")
    text, misses = whole_page(even_s21(13.5, 17.0))
    assert any("spread of 3.50 dB, within" in line for line in text)
    assert any("blocks (ligain_core) are simulated as Magic extracts them" in line and
               "and ligain_ind and the kit's standard cells run from their schematics" in line for line in text)
    assert misses == []


def test_crossing_missing_figure_is_a_miss():
    print("checking that a missing S21 is reported and not taken as a spread within the limit")
    s21 = even_s21(13.5, 14.0)
    del s21[("ff_cold_high_rc", 27)]
    text, misses = whole_page(s21)
    page = "\n".join(text)
    assert "| ff_cold_high_rc | 27 C | no figure |" in page
    assert "within" not in page and "not established" in page
    assert any("no s21 figure in ff_cold_high_rc at 27 C" in miss for miss in misses)
    assert any("so its spread is not established" in miss for miss in misses)


def test_crossing_no_figures_at_all():
    print("checking that a run without figures gives misses, not a pass")
    text, misses = whole_page({})
    assert any("0 of 6 points" in miss for miss in misses)
    assert any("no current figure" in miss for miss in misses)


def test_crossing_blocks_not_extracted_is_a_miss():
    print("checking that a drawn block simulated from its schematic is reported")
    import crossings
    _, misses = crossings.whole_circuit(WHOLE, CROSSINGS, whole_rows(even_s21(13.5, 14.0)), VERDICTS, STAMP, set())
    assert any("ligain_core as extracted" in miss for miss in misses)


def test_crossing_circuit_follows_the_locked_configuration():
    print("checking that the whole circuit at the crossings is the one that the locked rows simulate")
    import crossings
    whole = crossings.load(crossings.WHOLE_CONFIG)
    locked = crossings.load(crossings.LOCKED)
    assert crossings.circuit_differences(whole, locked) == []
    changed = dict(locked, cell=locked["cell"][:-1])
    assert crossings.circuit_differences(whole, changed) == ["[[cell]]"]
    assert crossings.circuit_differences(dict(whole, bench=[]), locked) == ["bench trimmed"]


def test_crossing_block_benches():
    print("checking the block-bench section: the chain's S21 spread and a missing figure")
    import crossings
    config = {"spec": [{"name": "rf_s21", "figure": "rf_chain.s21_db", "min": 12, "unit": "dB",
                        "about": "S21 of the chain"}]}
    rows = [{"row": "rf_s21", "where": "ss_hot_low_rc", "value": 13.76},
            {"row": "rf_s21", "where": "ff_cold_high_rc", "value": 17.37}]
    verdicts = {"S21 of the chain": {"Status": "met on the schematic", "Worst": "13.76", "Where": "ss_hot_low_rc"}}
    text, misses = crossings.block_benches(config, CROSSINGS, rows, verdicts, STAMP)
    assert any("a spread of 3.61 dB, within" in line for line in text)
    assert any("schematic figures" in line for line in text)
    assert misses == []
    text, misses = crossings.block_benches(config, CROSSINGS, rows[:1], verdicts, STAMP)
    assert any("no figure for rf_s21 at ff_cold_high_rc" in miss for miss in misses)
    assert any("1 of 2 figures, so its spread over the crossings is not established" in line for line in text)
    assert not any("within" in line for line in text)
