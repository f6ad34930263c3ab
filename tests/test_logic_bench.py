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
