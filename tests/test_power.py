# Tests of the power bench's waveform, netlist and log handling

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


TOP = """.subckt vettle vddd vssd clk
+ code_0
xbias vdda vssa vref ib_comp_p ib_comp_n ib_ring bias
xlogic l_clk l_cmp_p l_code_0 vddd vssd vettle_logic
* Analog to logic
xin_cmp_p l_cmp_p cmp_p vddd vssd sg13g2_buf_1
* Input pins
xpin_clk l_clk clk vddd vssd sg13g2_buf_2
* Output pins
xpin_code_0 code_0 l_code_0 vddd vssd sg13g2_buf_4
xdecap_d1 vddd vssd cap_cmim w=36u l=36u
.ends vettle
"""


def test_interface_cells_separates_drivers_and_loads():
    drivers, loads = power.interface_cells(TOP)
    assert drivers == {"cmp_p": ("xin_cmp_p", "cmp_p", "sg13g2_buf_1"),
                       "clk": ("xpin_clk", "clk", "sg13g2_buf_2")}
    assert loads == {"code_0": "sg13g2_buf_4"}


def test_interface_cells_refuses_two_drivers_of_one_input():
    with pytest.raises(ValueError, match="clk"):
        power.interface_cells(TOP + "xpin_clk2 l_clk clk vddd vssd sg13g2_buf_1\n")


def test_split_rail_moves_only_the_named_cells():
    text = power.split_rail(TOP, ["xpin_clk", "xin_cmp_p"], "vinputs")
    lines = text.splitlines()
    assert "xpin_clk l_clk clk vinputs vssd sg13g2_buf_2" in lines
    assert "xin_cmp_p l_cmp_p cmp_p vinputs vssd sg13g2_buf_1" in lines
    assert "xpin_code_0 code_0 l_code_0 vddd vssd sg13g2_buf_4" in lines
    assert text.count("vinputs") == 2


def test_split_rail_fails_on_a_missing_cell():
    with pytest.raises(ValueError, match="xin_ring"):
        power.split_rail(TOP, ["xpin_clk", "xin_ring"], "vinputs")


def test_split_rail_fails_on_a_cell_off_vddd():
    with pytest.raises(ValueError, match="xin_cmp_p"):
        power.split_rail(TOP.replace("cmp_p vddd", "cmp_p vdda"), ["xin_cmp_p"], "vinputs")


def test_top_nodes_follows_continuation_lines():
    pins = "* Channel\nxchannel supply_d 0 clk_pin\n+ code_out vettle\n"
    nodes = power.top_nodes(TOP, pins)
    assert nodes == {"vddd": "supply_d", "vssd": "0", "clk": "clk_pin", "code_0": "code_out"}
    assert power.recorded_vector("clk", nodes) == "v(clk_pin)"
    assert power.recorded_vector("cmp_p", nodes) == "v(xchannel.cmp_p)"


def test_top_nodes_fails_on_a_short_instance():
    with pytest.raises(ValueError, match="3 nodes to 4 ports"):
        power.top_nodes(TOP, "xchannel supply_d 0 clk_pin vettle\n")


def test_top_nodes_fails_without_the_instance():
    with pytest.raises(ValueError, match="xchannel"):
        power.top_nodes(TOP, "xother a b c d vettle\n")


def test_account_adds_the_halves_and_takes_the_pins_from_the_input_cells():
    result = power.account({"analog_w": 15e-6, "inputs_w": 0.4e-6}, {"logic_w": 10e-6, "inputs_w": 2.5e-6})
    assert result["analog_uw"] == pytest.approx(15)
    assert result["logic_uw"] == pytest.approx(10)
    assert result["average_uw"] == pytest.approx(25)
    assert result["input_cells_uw"] == pytest.approx(2.5)
    assert result["input_cells_unloaded_uw"] == pytest.approx(0.4)
    assert result["input_pins_uw"] == pytest.approx(2.1)
    assert power.account_faults(result) == []


def test_account_faults_when_the_pins_draw_nothing():
    result = power.account({"analog_w": 15e-6, "inputs_w": 2.5e-6}, {"logic_w": 10e-6, "inputs_w": 0.4e-6})
    assert result["input_pins_uw"] == pytest.approx(-2.1)
    assert any("no more" in fault for fault in power.account_faults(result))


def test_account_faults_when_the_share_exceeds_the_logic_supply():
    result = power.account({"analog_w": 15e-6, "inputs_w": 0.4e-6}, {"logic_w": 2e-6, "inputs_w": 2.5e-6})
    assert any("inside" in fault for fault in power.account_faults(result))


def test_account_fails_on_a_missing_measure():
    with pytest.raises(KeyError):
        power.account({"analog_w": 15e-6}, {"logic_w": 10e-6, "inputs_w": 2.5e-6})
