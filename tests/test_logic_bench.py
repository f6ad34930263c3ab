# Figures of the logic bench

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"
NAMES = ["checks", "unknown_outputs", "failures"]


def test_reads_known_counts():
    print("reading the counts of a reset bench log")
    values = logic_bench.read_figures((CASES / "reset_output.txt").read_text(), NAMES)
    assert values == {"checks": 7, "unknown_outputs": 12, "failures": 2}


def test_garbled_count_fails():
    print("checking that an unknown count fails")
    with pytest.raises(logic_bench.BenchError, match="unparsed"):
        logic_bench.read_figures((CASES / "garbled_output.txt").read_text(), NAMES)


def test_missing_and_repeated_counts_fail():
    print("checking that a missing or repeated count fails")
    text = (CASES / "reset_output.txt").read_text()
    with pytest.raises(logic_bench.BenchError, match="no value for failures"):
        logic_bench.read_figures(text.replace("failures = 2\n", ""), NAMES)
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_figures(text + "failures = 0\n", NAMES)


SEARCH = {"checks": 300, "failures": 0}
RESET = {"checks": 7, "unknown_outputs": 0, "failures": 0}


def test_summary_when_every_short_wait_misses():
    print("short waits that miss codes on every set count no failure")
    figures = logic_bench.summary([SEARCH, dict(SEARCH, failures=2)], RESET,
                                  [{"checks": 30, "missed_codes": 9, "failures": 0},
                                   {"checks": 30, "missed_codes": 4, "failures": 0}])
    assert figures == {"failures": 2, "unknown_outputs": 0, "short_wait_missed": 1, "short_wait_missed_codes": 4}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_a_short_wait_that_finds_every_code(order):
    print("a short wait that still finds every code counts one failure, in either order of the sets")
    short_waits = [{"checks": 30, "missed_codes": 0, "failures": 0},
                   {"checks": 30, "missed_codes": 7, "failures": 1}][::order]
    figures = logic_bench.summary([SEARCH], dict(RESET, failures=1, unknown_outputs=3), short_waits)
    assert figures == {"failures": 3, "unknown_outputs": 3, "short_wait_missed": 0, "short_wait_missed_codes": 0}


def test_summary_needs_runs():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary([], RESET, [{"checks": 30, "missed_codes": 3, "failures": 0}])


def test_missing_parameter_set_fails(tmp_path, monkeypatch):
    print("a missing parameter set must fail the bench")
    monkeypatch.setitem(logic_bench.PARAMETER_SETS, "slow", tmp_path / "absent.params")
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.run_bench(tmp_path, tmp_path / "ligain_short_wait_tb.vvp", logic_bench.SHORT_WAIT, "slow")


def parameter_set(path, **changes):
    """The committed slow set with some values changed."""
    lines = []
    for line in logic_bench.PARAMETER_SETS["slow"].read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_short_wait_misses_only_on_fitted_timing(tmp_path, monkeypatch):
    print("the short-wait copy finds every code on a model that settles at once, and misses on the slow set")
    binary = logic_bench.compile_bench(tmp_path, "ligain_short_wait_tb")
    settled = parameter_set(tmp_path / "settled.params", settle_ns=0, decision_ns=0)
    monkeypatch.setitem(logic_bench.PARAMETER_SETS, "settled", settled)
    assert logic_bench.run_bench(tmp_path, binary, logic_bench.SHORT_WAIT, "settled")["missed_codes"] == 0
    fitted = logic_bench.run_bench(tmp_path, binary, logic_bench.SHORT_WAIT, "slow")
    assert fitted["missed_codes"] > 0 and fitted["failures"] == 0


def test_search_bench_stops_on_a_garbled_set(tmp_path, monkeypatch):
    print("a parameter set with an unparsed line must stop the search bench")
    binary = logic_bench.compile_bench(tmp_path, "ligain_ctrl_tb")
    garbled = parameter_set(tmp_path / "garbled.params", settle_ns="40 ns")
    monkeypatch.setitem(logic_bench.PARAMETER_SETS, "garbled", garbled)
    with pytest.raises(logic_bench.BenchError, match="stopped"):
        logic_bench.run_bench(tmp_path, binary, logic_bench.SEARCH, "garbled")
