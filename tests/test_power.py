# Tests of the power bench's waveform and log handling

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("power", Path(__file__).parents[1] / "benches" / "power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)


def interpolate(times, values, time):
    for index in range(1, len(times)):
        if time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def clock_samples():
    """A 1.2 V clock of 10 ns period with 0.5 ns edges, sampled every 0.1 ns."""
    times = [index * 0.1e-9 for index in range(401)]
    values = []
    for time in times:
        phase = time % 10e-9
        if phase < 0.5e-9:
            values.append(1.2 * phase / 0.5e-9)
        elif phase < 5e-9:
            values.append(1.2)
        elif phase < 5.5e-9:
            values.append(1.2 * (1 - (phase - 5e-9) / 0.5e-9))
        else:
            values.append(0.0)
    return times, values


def test_compress_keeps_a_clock_within_tolerance():
    times, values = clock_samples()
    kept_times, kept_values = power.compress(times, values, 0.002)
    assert len(kept_times) < 25
    for time, value in zip(times, values):
        assert abs(interpolate(kept_times, kept_values, time) - value) <= 0.002 + 1e-12


def test_compress_places_edges_at_their_time():
    times, values = clock_samples()
    kept_times, kept_values = power.compress(times, values, 0.002)
    # The first rising edge ends at 0.5 ns and the first falling edge starts at 5 ns
    assert interpolate(kept_times, kept_values, 0.5e-9) == pytest.approx(1.2, abs=0.002)
    assert interpolate(kept_times, kept_values, 0.25e-9) == pytest.approx(0.6, abs=0.002)
    assert interpolate(kept_times, kept_values, 5.25e-9) == pytest.approx(0.6, abs=0.002)
    assert interpolate(kept_times, kept_values, 7e-9) == pytest.approx(0.0, abs=0.002)


def test_compress_reduces_a_ramp_to_its_ends():
    times = [index * 1e-12 for index in range(1001)]
    values = [2.0 * time / 1e-9 for time in times]
    kept_times, kept_values = power.compress(times, values, 0.001)
    assert kept_times == [0.0, 1e-9]
    assert kept_values[-1] == pytest.approx(2.0, abs=0.001)


def test_compress_refuses_time_that_does_not_rise():
    with pytest.raises(ValueError):
        power.compress([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0], 0.001)


def test_read_columns_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) v(b)\n 0.0 0.1 1.0\n 1e-9 0.2 0.9\n")
    columns = power.read_columns(path)
    assert columns["v(a)"] == [0.1, 0.2]
    assert columns["v(b)"] == [1.0, 0.9]


def test_read_columns_fails_on_a_short_line(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) v(b)\n 0.0 0.1 1.0\n 1e-9 0.2\n")
    with pytest.raises(ValueError):
        power.read_columns(path)


def test_read_columns_fails_without_header(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 0.1 1.0\n 1e-9 0.2 0.9\n")
    with pytest.raises(ValueError):
        power.read_columns(path)


def test_read_columns_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        power.read_columns(tmp_path / "absent.txt")


def test_figures_reads_print_lines():
    text = "analog_w = 1.500000e-05\ncode = 2.000000e+01\nanalog_w = 1.6e-05 from= 4e-06\n"
    assert power.figures(text, ["analog_w", "code"]) == {"analog_w": 1.5e-05, "code": 20.0}


def test_figures_fails_when_one_is_missing():
    with pytest.raises(ValueError, match="code"):
        power.figures("analog_w = 1.5e-05\n", ["analog_w", "code"])


def test_from_start_shifts_time_and_interpolates_the_first_point():
    times, values = power.from_start([0.0, 1e-6, 2e-6, 2e-6, 3e-6], [0.0, 1.0, 2.0, 2.5, 3.0], 1.5e-6)
    assert times == pytest.approx([0.0, 0.5e-6, 1.5e-6])
    assert values == pytest.approx([1.5, 2.5, 3.0])


def test_from_start_fails_when_the_record_ends_first():
    with pytest.raises(ValueError):
        power.from_start([0.0, 1e-6], [0.0, 1.0], 1.5e-6)
