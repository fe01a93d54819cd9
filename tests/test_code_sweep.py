# Tests of the code sweep's decks and summary

import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("code_sweep", Path(__file__).parents[1] / "scripts" / "code_sweep.py")
code_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(code_sweep)


def sensor_at(deck, conversion):
    """C_p - C_n in fF during a conversion (0 is the settling one), from the deck's text."""
    cpos = float(re.search(r"^cpos inp vssa ([-0-9.]+)f", deck, re.M)[1])
    cneg = float(re.search(r"^cneg inn vssa ([-0-9.]+)f", deck, re.M)[1])
    for side, index, closing, step in re.findall(r"^x(pos|neg)_(\d+) \S+ vssa sensor_step .*?"
                                                  r"closing=(\d) step=([-0-9.]+)f", deck, re.M):
        closed_now = int(index) < conversion if closing == "1" else int(index) >= conversion
        if closed_now:
            if side == "pos":
                cpos += float(step)
            else:
                cneg += float(step)
    return cpos - cneg, cpos + cneg


def test_sweep_inputs_span_the_range_in_lsb_steps():
    coarse = code_sweep.sweep_inputs("coarse")
    fine = code_sweep.sweep_inputs("fine")
    assert (coarse[0], coarse[-1], len(coarse)) == (-16.0, 16.0, 81)
    assert (fine[0], fine[-1], len(fine)) == (-8.0, 8.0, 81)


def test_chunk_deck_gives_each_input_in_turn():
    inputs = [2.4, 2.8, 3.2, 3.6]
    deck = code_sweep.chunk_deck("coarse", inputs)
    assert sensor_at(deck, 0)[0] == pytest.approx(2.4)
    for conversion, value in enumerate(inputs, start=1):
        difference, total = sensor_at(deck, conversion)
        assert difference == pytest.approx(value, abs=1e-6)
        assert total == pytest.approx(540.0, abs=1e-6)


def test_chunk_deck_reads_each_code_before_the_next_strobe():
    deck = code_sweep.chunk_deck("fine", [0.0, 0.2])
    assert "fine=1" in deck
    assert "meas tran code_0 find codev at=19.837u" in deck
    assert "meas tran code_1 find codev at=27.837u" in deck


def test_read_codes_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("input_ff code overflow\n0.40 1 0\n0.80 oops\n")
    with pytest.raises(ValueError):
        code_sweep.read_codes(path)


def test_read_codes_fails_without_header(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.40 1 0\n")
    with pytest.raises(ValueError):
        code_sweep.read_codes(path)


def test_summary_finds_a_missing_code_and_the_worst_step():
    points = [(0.0, 0, 0), (0.4, 1, 0), (0.8, 3, 0), (1.2, 3, 0), (1.6, 4, 0)]
    result = code_sweep.summary(points, 2.5)
    assert result["missing"] == [2]
    assert result["step_error_max"] == pytest.approx(1.0)
    assert result["code_error_max"] == pytest.approx(1.0)
    assert result["non_monotonic"] == 0


def test_summary_picks_the_worst_in_either_order():
    early = [(0.0, 0, 0), (0.4, 3, 0), (0.8, 4, 0), (1.2, 5, 0)]
    late = [(0.0, 0, 0), (0.4, 1, 0), (0.8, 2, 0), (1.2, 5, 0)]
    assert code_sweep.summary(early, 2.5)["step_error_max"] == pytest.approx(2.0)
    assert code_sweep.summary(late, 2.5)["step_error_max"] == pytest.approx(2.0)
    assert code_sweep.summary(early, 2.5)["code_error_max"] == pytest.approx(2.0)
    assert code_sweep.summary(late, 2.5)["code_error_max"] == pytest.approx(2.0)


def test_summary_counts_a_falling_code_and_overflows():
    points = [(0.0, 0, 0), (0.4, 2, 1), (0.8, 1, 0), (1.2, 3, 1)]
    result = code_sweep.summary(points, 2.5)
    assert result["non_monotonic"] == 1
    assert result["overflows"] == 2
