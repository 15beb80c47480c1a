# ==============================================================================
# test_settle.py  known answers for the settled-run figures
# ==============================================================================

import numpy as np
import pytest

import initial
import settle
from measure import MeasureError


def clock(period, stop, step=1e-10):
    time = np.arange(0.0, stop, step)
    return time, np.where((time % period) < period / 2, 1.2, 0.0)


# ------------------------------------------------------------------------------
# Drift test
# ------------------------------------------------------------------------------

def test_residual_of_a_known_slope():
    time = np.linspace(0.0, 4e-6, 4001)
    slope = 2e3
    error, measured = settle.residual(time, 0.5 + slope * time, 1e-6)
    assert measured == pytest.approx(slope, rel=1e-6)
    assert error == pytest.approx(slope * settle.CZ / settle.GM_AMP / settle.DIVIDER, rel=1e-6)


def test_residual_keeps_the_sign_of_the_slope():
    time = np.linspace(0.0, 4e-6, 4001)
    rising, _ = settle.residual(time, 0.5 + 1e3 * time, 1e-6)
    falling, _ = settle.residual(time, 0.5 - 1e3 * time, 1e-6)
    assert rising > 0 > falling
    assert rising == pytest.approx(-falling)


def test_residual_reads_only_the_last_span():
    time = np.linspace(0.0, 4e-6, 4001)
    vcz = np.where(time < 3e-6, 0.5 + 5e4 * time, 0.5 + 5e4 * 3e-6)
    error, _ = settle.residual(time, vcz, 1e-6)
    assert abs(error) < 1e-6


def test_residual_of_a_short_record_fails():
    time = np.linspace(0.0, 0.5e-6, 501)
    with pytest.raises(MeasureError):
        settle.residual(time, np.full_like(time, 0.5), 1e-6)


def test_restart_point_of_a_still_run_is_none():
    time = np.linspace(0.0, 4e-6, 4001)
    assert settle.restart_point(time, np.full_like(time, 0.43), 2e-6) is None


def test_restart_point_is_where_cz_ended_after_a_step():
    # a lowering step from 0.54 to 0.43 V at 3.5 us: the second pass starts
    # at 0.43 V, not at a mean across the step (0.485 V over the last 1 us)
    time = np.linspace(0.0, 4e-6, 4001)
    vcz = np.where(time < 3.5e-6, 0.54, 0.43)
    assert settle.restart_point(time, vcz, 2e-6) == pytest.approx(0.43, abs=1e-6)


def test_restart_point_follows_either_direction():
    time = np.linspace(0.0, 4e-6, 4001)
    rising = settle.restart_point(time, 0.40 + 2e4 * time, 2e-6)
    falling = settle.restart_point(time, 0.56 - 2e4 * time, 2e-6)
    assert rising == pytest.approx(0.40 + 2e4 * (4e-6 - 0.1e-6), abs=1e-5)
    assert falling == pytest.approx(0.56 - 2e4 * (4e-6 - 0.1e-6), abs=1e-5)


def test_restart_point_of_a_short_record_fails():
    time = np.linspace(0.0, 0.5e-6, 501)
    with pytest.raises(MeasureError):
        settle.restart_point(time, np.full_like(time, 0.5), 2e-6)


def test_settled_window_refuses_a_drifting_run():
    time, clk = clock(50e-9, 4e-6)
    columns = {"time": time, "clk": clk, "vcz": 0.5 + 1e4 * time}
    with pytest.raises(MeasureError, match="not settled"):
        settle.settled_window(columns, 1e-6, 1e-6)


def test_settled_window_accepts_a_still_run():
    time, clk = clock(50e-9, 4e-6)
    columns = {"time": time, "clk": clk, "vcz": np.full_like(time, 0.5)}
    start, stop, packets, error = settle.settled_window(columns, 1e-6, 1e-6)
    assert packets * 4 * 50e-9 == pytest.approx(stop - start, rel=1e-3)
    assert abs(error) < 1e-6


# ------------------------------------------------------------------------------
# Whole packets
# ------------------------------------------------------------------------------

def test_packet_window_is_whole_packets_of_at_least_the_span():
    period = 50e-9
    time, clk = clock(period, 4e-6)
    start, stop, packets = settle.packet_window({"time": time, "clk": clk}, 1e-6)
    assert stop - start >= 1e-6
    assert (stop - start) == pytest.approx(packets * 4 * period, rel=1e-3)
    assert packets == 5
    assert stop == pytest.approx(3.95e-6, abs=2e-10)


def test_packet_window_of_a_slow_clock_fails():
    time, clk = clock(1e-6, 4e-6)
    with pytest.raises(MeasureError):
        settle.packet_window({"time": time, "clk": clk}, 1e-6)


# ------------------------------------------------------------------------------
# Efficiency with stored energy
# ------------------------------------------------------------------------------

def test_efficiency_of_a_steady_output():
    time = np.linspace(0.0, 2e-6, 2001)
    columns = {"time": time, "vout": np.full_like(time, 3.0), "pin": np.full_like(time, 6e-3)}
    value, stored = settle.efficiency(columns, 1e-3, 0.0, 2e-6, 7.5e-9)
    assert value == pytest.approx(50.0, rel=1e-6)
    assert stored == pytest.approx(0.0, abs=1e-9)


def test_efficiency_counts_a_rising_output_as_delivered():
    time = np.linspace(0.0, 2e-6, 2001)
    vout = 3.0 + 0.03 * time / 2e-6
    columns = {"time": time, "vout": vout, "pin": np.full_like(time, 6e-3)}
    value, stored = settle.efficiency(columns, 1e-3, 0.0, 2e-6, 7.5e-9)
    energy_in = 6e-3 * 2e-6
    expected_stored = 0.5 * 7.5e-9 * (3.03 ** 2 - 3.0 ** 2)
    assert stored == pytest.approx(100 * expected_stored / energy_in, rel=1e-6)
    assert value == pytest.approx(100 * (3.015 * 1e-3 * 2e-6 + expected_stored) / energy_in, rel=1e-4)
    falling = dict(columns, vout=vout[::-1])
    _, stored_falling = settle.efficiency(falling, 1e-3, 0.0, 2e-6, 7.5e-9)
    assert stored_falling < 0 < stored


def test_efficiency_without_input_energy_fails():
    time = np.linspace(0.0, 2e-6, 2001)
    columns = {"time": time, "vout": np.full_like(time, 3.0), "pin": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        settle.efficiency(columns, 1e-3, 0.0, 2e-6, 7.5e-9)


# ------------------------------------------------------------------------------
# Initial control voltage
# ------------------------------------------------------------------------------

def test_needed_clock_interpolates_on_a_log_scale(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    assert initial.needed_clock("bench_corner", 1.2, 1.0) == pytest.approx(20e6, rel=1e-9)
    assert initial.needed_clock("bench_corner", 1.2, 0.5) == pytest.approx(10e6, rel=1e-9)


def test_needed_clock_scales_with_headroom(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    # 1.8 V of headroom in the table, 1.0 V at 1.0 V input: 0.5 mA there is 0.9 mA here
    expected = 10e6 * (0.9 / 0.5)
    assert initial.needed_clock("bench_corner", 1.0, 0.5) == pytest.approx(expected, rel=1e-9)
    assert initial.needed_clock("bench_corner", 1.3, 1.0) < initial.needed_clock("bench_corner", 1.2, 1.0)


def test_control_voltage_follows_the_exponential(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    monkeypatch.setitem(initial.VCO, "bench_corner", dict(f_ref=20e6, vk=0.08))
    assert initial.control_voltage("bench_corner", 1.2, 1.0) == pytest.approx(initial.VREF, abs=1e-9)
    below = initial.control_voltage("bench_corner", 1.2, 0.5)
    assert below == pytest.approx(initial.VREF - 0.08 * np.log(2), abs=1e-9)


def test_needed_clock_above_the_table_is_its_top(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    assert initial.needed_clock("bench_corner", 1.2, 3.0) == pytest.approx(40e6)


def test_input_without_headroom_fails(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    with pytest.raises(MeasureError):
        initial.needed_clock("bench_corner", 0.7, 1.0)


def test_needed_clock_below_the_table_goes_as_the_load(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    assert initial.needed_clock("bench_corner", 1.2, 0.1) == pytest.approx(2e6, rel=1e-9)


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        initial.control_voltage("no_such_corner", 1.2, 1.0)


def test_running_start_is_held_at_the_restart(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    monkeypatch.setitem(initial.VCO, "bench_corner", dict(f_ref=20e6, vk=0.08))
    monkeypatch.setitem(initial.RESTART, "bench_corner", 0.45)
    # 0.1 mA needs 2 MHz, 0.184 V under vref, so the start is the restart
    assert initial.running_control_voltage("bench_corner", 1.2, 0.1) == pytest.approx(0.45)
    # 1 mA needs vref, above the restart, so the table stands
    assert initial.running_control_voltage("bench_corner", 1.2, 1.0) == pytest.approx(initial.VREF, abs=1e-9)


def test_running_start_of_an_unknown_corner_fails(monkeypatch):
    monkeypatch.setitem(initial.PUMP, "bench_corner", (1.2, [(10e6, 0.5), (40e6, 2.0)]))
    monkeypatch.setitem(initial.VCO, "bench_corner", dict(f_ref=20e6, vk=0.08))
    with pytest.raises(MeasureError):
        initial.running_control_voltage("bench_corner", 1.2, 0.1)


# ------------------------------------------------------------------------------
# Rerun of a stopped deck
# ------------------------------------------------------------------------------

def test_rerun_sets_the_maximum_step():
    import deck
    text = deck.rerun_text(f"title\n{deck.OPTIONS}\nstop when time > 3e-06\ntran 2n 6e-06\nwrdata a.txt v(vout)\n")
    assert f"tran 2n 6e-06 0 {deck.RERUN_MAXSTEP}\n" in text
    assert text.count("tran ") == 1
    assert f"{deck.OPTIONS}\n{deck.RERUN_OPTIONS}\n" in text


def test_rerun_of_a_deck_without_tran_fails():
    import deck
    with pytest.raises(MeasureError):
        deck.rerun_text(f"title\n{deck.OPTIONS}\nop\n")


def test_rerun_of_a_deck_without_options_fails():
    import deck
    with pytest.raises(MeasureError):
        deck.rerun_text("title\ntran 2n 6e-06\n")


# ------------------------------------------------------------------------------
# Sequencer in the co-simulation
# ------------------------------------------------------------------------------

def test_missing_sequencer_image_is_found_in_the_log():
    import deck
    log = "Note: ok\n/x/huia_sequencer.vvp: Unable to open input file.\n"
    assert deck.cosim_failure(log) == "Unable to open input file"


def test_port_count_mismatch_is_found_in_the_log():
    import deck
    log = "Instance: a.xdut.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n"
    assert deck.cosim_failure(log) == "mismatched XSPICE/co-simulator"


def test_clean_log_has_no_cosim_failure():
    import deck
    assert deck.cosim_failure("Initial Transient Solution\nvout 3\n") is None


def test_deck_without_sequencer_image_fails(monkeypatch, tmp_path):
    import deck
    monkeypatch.setattr(deck, "SEQUENCER", tmp_path / "absent.vvp")
    with pytest.raises(MeasureError):
        deck.compose("t", "h.spice", "n.spice", "tran 2n 1u")


# ------------------------------------------------------------------------------
# Corner from the environment
# ------------------------------------------------------------------------------

def test_corner_and_supply_are_read(monkeypatch):
    import deck
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert deck.corner() == ("slow_cold", 1.0)


def test_missing_or_garbled_corner_fails(monkeypatch):
    import deck
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    with pytest.raises(MeasureError):
        deck.corner()
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(MeasureError):
        deck.corner()


def test_control_defines_its_vectors_before_writing():
    text = settle.control("run", 3e-6, 1e-6, 2, 1e-6, ["v(a)", "pin_w"], lets=["pin_w = v(a) * 2"])
    assert text.index("let pin_w = v(a) * 2\n") < text.index("wrdata run.txt v(a) pin_w")


def test_restart_point_with_a_short_tail_is_where_a_step_has_reached():
    # a lowering step still under way at the end of the record, as the line
    # bench's first pass at fast_hot and 0 C: with a 10 ns tail the start is
    # where the ramp has reached, not the 0.2 us mean that lags behind it
    time = np.linspace(0.0, 4e-6, 40001)
    vcz = np.where(time < 3.8e-6, 0.54, 0.54 - 3e5 * (time - 3.8e-6))
    short = settle.restart_point(time, vcz, 2e-6, tail=10e-9)
    assert short == pytest.approx(0.54 - 3e5 * (0.2e-6 - 5e-9), abs=1e-5)
    assert short < settle.restart_point(time, vcz, 2e-6) - 0.02
