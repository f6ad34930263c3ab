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
