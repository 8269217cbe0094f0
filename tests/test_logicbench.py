from pathlib import Path

import pytest

from komtrim import logicbench
from komtrim.logicbench import BenchError

CASES = Path(__file__).parent / "cases" / "logic"


def test_the_counts_of_a_finished_bench():
    text = (CASES / "bench.log").read_text()
    assert logicbench.figures(text, ("checks", "failures")) == {"checks": 117368, "failures": 2}


@pytest.mark.parametrize("case, names, words", [
    ("bench_cut.log", ("checks", "failures"), "no line for failures"),
    ("bench_twice.log", ("checks", "failures"), "printed twice"),
    ("reset_garbled.log", ("samples", "unknowns"), "not a count"),
])
def test_a_bench_output_without_a_clean_count_fails(case, names, words):
    with pytest.raises(BenchError, match=words):
        logicbench.figures((CASES / case).read_text(), names)


def test_a_missing_netlist_fails_before_any_simulation(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logicbench.simulate("netlist", tmp_path / "komtrim_logic.v", "komtrim_logic_tb", tmp_path)
