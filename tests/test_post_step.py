# ==============================================================================
# test_post_step.py  known answers for the step-bench figures
# ==============================================================================

import math

import numpy as np
import pytest

import post_step

PERIOD = 40e-9


def write(path, time, vout, vcz=None):
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    if vcz is None:
        vcz = np.full_like(time, 0.55)
    np.savetxt(path, np.column_stack([time, vout, clock, vcz]))


def settled_record(path, level=3.0, ripple=0.02, slope=0.0, cz_slope=0.0, length=3e-6):
    time = np.arange(0.0, length, 0.5e-9)
    vout = level + slope * time + 0.5 * ripple * np.sin(2 * math.pi * time / (4 * PERIOD))
    write(path, time, vout, 0.55 + cz_slope * time)


def step_record(path, depth=0.2, tau=1e-6, final=3.0, start=2.98):
    time = np.arange(0.0, 8e-6, 0.5e-9)
    vout = np.full_like(time, start)
    after = time >= 1e-6
    vout[after] = final - depth * np.exp(-(time[after] - 1e-6) / tau)
    write(path, time, vout)


def figures(capsys):
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith(("info", "error")):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, out


def test_load_figures_of_a_known_step(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt")
    step_record(tmp_path / "step.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 0
    values, _ = figures(capsys)
    assert values["droop_mv"] == pytest.approx(200 - 20, abs=3)
    assert values["settle_us"] == pytest.approx(math.log(0.2 / 0.03), abs=0.1)
    assert values["ripple_mv"] == pytest.approx(20, abs=1)
    assert values["vout_1ma_v"] == pytest.approx(3.0, abs=0.002)


def test_settling_is_judged_against_the_settled_run(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt", level=3.05)
    step_record(tmp_path / "step.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 0
    values, out = figures(capsys)
    assert values["settle_us"] == pytest.approx(7.0, abs=0.05)
    assert "lower bound" in out


def test_settled_run_with_cz_still_moving_fails(tmp_path, capsys):
    # 2 mV/us on Cz leaves about 33 mV of output error to come
    settled_record(tmp_path / "settled.txt", cz_slope=2e3)
    step_record(tmp_path / "step.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 1
    values, out = figures(capsys)
    assert "not settled" in out
    assert not values


def test_settled_run_with_cz_still_moving_down_fails(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt", cz_slope=-2e3)
    step_record(tmp_path / "step.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 1
    assert "not settled" in capsys.readouterr().out


def test_settled_run_with_cz_barely_moving_passes(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt", cz_slope=2e2)
    step_record(tmp_path / "step.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 0


def test_line_settling_uses_a_share_of_the_final_value(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt")
    step_record(tmp_path / "step.txt", depth=0.3, tau=1e-6)
    assert post_step.main(["line", "--directory", str(tmp_path), "--band-share", "0.03", "--window", "2e-6"]) == 0
    values, _ = figures(capsys)
    assert values["settle_us"] == pytest.approx(math.log(0.3 / 0.09), abs=0.1)


def test_missing_record_fails(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt")
    (tmp_path / "step.txt").write_text("0 3.0 1.2 0.55\nnot a number\n")
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 1


def test_level_before_a_paused_clock_is_the_last_microsecond(tmp_path, capsys):
    settled_record(tmp_path / "settled.txt")
    time = np.arange(0.0, 8e-6, 0.5e-9)
    vout = np.where(time < 1e-6, 3.0 - 0.02 * time / 1e-6, 2.98 - 0.2 * np.exp(-(time - 1e-6) / 1e-6))
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    clock[time < 1e-6] = 0.0
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, vout, clock, np.full_like(time, 0.55)]))
    assert post_step.main(["load", "--directory", str(tmp_path)]) == 0
    values, out = figures(capsys)
    assert "clock paused" in out
    # mean of 3.0 falling to 2.98 over the microsecond is 2.99, the minimum 2.78
    assert values["droop_mv"] == pytest.approx(210, abs=3)


def test_line_step_accepts_a_looser_residual(tmp_path, capsys):
    # 1 mV/us on Cz leaves about 16 mV to come: a miss at 10 mV, accepted at 30 mV
    settled_record(tmp_path / "settled.txt", cz_slope=1e3)
    step_record(tmp_path / "step.txt", depth=0.3, tau=1e-6)
    common = ["line", "--directory", str(tmp_path), "--band-share", "0.03", "--window", "2e-6"]
    assert post_step.main(common) == 1
    assert post_step.main(common + ["--residual", "0.03"]) == 0


# ------------------------------------------------------------------------------
# Load pulse
# ------------------------------------------------------------------------------

def pulse_record(path, rise_over=0.08, tau=1e-6, light=2.99, heavy=3.0, depth=0.2, cz_slope=0.0):
    """1 mA level until 5 us, a decaying overshoot toward the 0.1 mA level, a droop at 10 us."""
    time = np.arange(0.0, 16e-6, 0.5e-9)
    vout = np.full_like(time, heavy)
    pulse = (time >= 5e-6) & (time < 10e-6)
    vout[pulse] = light + rise_over * np.exp(-(time[pulse] - 5e-6) / tau)
    after = time >= 10e-6
    vout[after] = heavy - depth * np.exp(-(time[after] - 10e-6) / 1e-6)
    write(path, time, vout, 0.55 + cz_slope * time)


def run_pulse(path):
    return post_step.main(["pulse", "--directory", str(path), "--step", "5e-6", "--rise", "10e-6"])


def test_pulse_figures_of_a_known_pulse(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt")
    assert run_pulse(tmp_path) == 0
    values, _ = figures(capsys)
    assert values["unload_us"] == pytest.approx(math.log(0.08 / 0.03), abs=0.02)
    # the level before the rise is 2.99 V, the lowest point 2.8 V
    assert values["droop_mv"] == pytest.approx(190, abs=3)
    assert values["settle_us"] == pytest.approx(math.log(0.2 / 0.03), abs=0.1)


def test_pulse_recovery_scales_with_the_decay(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt", tau=2e-6)
    assert run_pulse(tmp_path) == 0
    values, _ = figures(capsys)
    assert values["unload_us"] == pytest.approx(2 * math.log(0.08 / 0.03), abs=0.05)


def test_pulse_undershoot_is_judged_like_an_overshoot(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt", rise_over=-0.08)
    assert run_pulse(tmp_path) == 0
    values, _ = figures(capsys)
    assert values["unload_us"] == pytest.approx(math.log(0.08 / 0.03), abs=0.02)


def test_pulse_recovery_is_judged_against_the_light_run(tmp_path, capsys):
    # an output that recovers toward 2.99 V misses a 0.1 mA level of 3.05 V
    settled_record(tmp_path / "light.txt", level=3.05, length=10e-6)
    pulse_record(tmp_path / "pulse.txt")
    assert run_pulse(tmp_path) == 0
    values, out = figures(capsys)
    assert "unload_us" not in values
    assert "longer than the pulse" in out
    assert "droop_mv" in values and "settle_us" in values


def test_pulse_not_settled_at_the_fall_fails(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt", cz_slope=2e3)
    assert run_pulse(tmp_path) == 1
    values, out = figures(capsys)
    assert "not settled at the fall" in out
    assert not values


def test_pulse_without_light_run_fails(tmp_path, capsys):
    pulse_record(tmp_path / "pulse.txt")
    assert run_pulse(tmp_path) == 1
    assert "error" in capsys.readouterr().out


def test_garbled_pulse_record_fails(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    (tmp_path / "pulse.txt").write_text("0 3.0 1.2 0.55\n1e-9 3.0 garbled 0.55\n")
    assert run_pulse(tmp_path) == 1


def test_pulse_ripple_is_averaged_over_packets(tmp_path, capsys):
    # a 60 mV sawtooth of one packet around a level 10 mV off stays inside
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt", rise_over=0.0)
    columns = np.loadtxt(tmp_path / "pulse.txt")
    time = columns[:, 0]
    pulse = (time >= 5e-6) & (time < 10e-6)
    columns[pulse, 1] += 0.01 + 0.06 * (((time[pulse] - 5e-6) % (4 * PERIOD)) / (4 * PERIOD) - 0.5)
    np.savetxt(tmp_path / "pulse.txt", columns)
    assert run_pulse(tmp_path) == 0
    values, _ = figures(capsys)
    assert values["unload_us"] == pytest.approx(0, abs=0.2)


def test_pulse_with_a_stopped_clock_judges_the_samples(tmp_path, capsys):
    settled_record(tmp_path / "light.txt", level=2.99, length=10e-6)
    pulse_record(tmp_path / "pulse.txt")
    columns = np.loadtxt(tmp_path / "pulse.txt")
    time = columns[:, 0]
    columns[(time >= 5.2e-6) & (time < 10e-6), 2] = 0.0
    np.savetxt(tmp_path / "pulse.txt", columns)
    assert run_pulse(tmp_path) == 0
    values, _ = figures(capsys)
    assert values["unload_us"] == pytest.approx(math.log(0.08 / 0.03), abs=0.02)
