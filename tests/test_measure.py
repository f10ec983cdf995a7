import numpy as np
import pytest

from dibtank import measure

F_TANK = 3.9e9
T0 = 1e-9
TAU = 3e-9


def simulator_grid(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 9e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_frequency_of_uneven_sine():
    time = simulator_grid(20e-9)
    tank = 0.6 * np.sin(2 * np.pi * F_TANK * time + 0.3)
    assert measure.frequency(time, tank) == pytest.approx(F_TANK, rel=1e-3)


def test_frequency_needs_min_periods():
    time = simulator_grid(3e-9)
    tank = 0.6 * np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(measure.MeasureError, match="whole periods"):
        measure.frequency(time, tank)


def test_point_frequency_of_a_whole_record():
    time = simulator_grid(22e-9)
    tank = 0.6 * np.sin(2 * np.pi * F_TANK * time + 0.3)
    assert measure.point_frequency(time, tank) == pytest.approx(F_TANK, rel=1e-3)


def test_point_frequency_refuses_a_short_record():
    # 18 ns still holds 23 periods after 12 ns, so only the length check catches it
    time = simulator_grid(18e-9)
    tank = 0.6 * np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(measure.MeasureError, match="before 22 ns"):
        measure.point_frequency(time, tank)


def test_crossings_rise_and_fall():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.cos(2 * np.pi * 1e9 * time)
    np.testing.assert_allclose(measure.crossings(time, wave, edge="rise"), [0.75e-9, 1.75e-9, 2.75e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, wave, edge="fall"), [0.25e-9, 1.25e-9, 2.25e-9], atol=1e-15)


def test_crossings_at_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(measure.crossings(time, ramp, level=0.25, edge="both"), [0.25, 1.75, 2.25])


def test_edges_before():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.cos(2 * np.pi * 1e9 * time)
    assert measure.edges_before(time, wave, 2e-9, 0.0) == 2


def test_settle_time_of_growing_sine():
    time = simulator_grid(40e-9)
    since = np.clip(time - T0, 0, None)
    tank = 0.6 * (1 - np.exp(-since / TAU)) * np.sin(2 * np.pi * F_TANK * since)
    assert measure.settle_time(time, tank, T0) == pytest.approx(TAU * np.log(10), abs=5e-12)


def test_settle_time_of_decaying_overshoot():
    time = simulator_grid(40e-9)
    since = np.clip(time - T0, 0, None)
    tank = 0.6 * (1 + 0.5 * np.exp(-since / TAU)) * np.sin(2 * np.pi * F_TANK * time)
    assert measure.settle_time(time, tank, T0) == pytest.approx(TAU * np.log(5), abs=5e-12)


def test_settle_time_raises_when_swing_moves_late():
    time = simulator_grid(40e-9)
    swing = np.where(time < 36e-9, 0.6, 0.3)
    tank = swing * np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.settle_time(time, tank, T0)


def test_peak_swing_of_uneven_sine():
    time = simulator_grid(10e-9)
    tank = 0.45 * np.sin(2 * np.pi * F_TANK * time)
    assert measure.peak_swing(time, tank, 2e-9, 8e-9) == pytest.approx(0.45, rel=1e-4)


def test_average_on_nonuniform_grid():
    time = np.sort(np.random.default_rng(3).uniform(0, 1, 400) ** 3)
    time = np.concatenate(([0.0], time, [1.0]))
    line = 3 * time + 1
    assert measure.average(time, line, 0.2, 0.9) == pytest.approx(3 * 0.55 + 1, rel=1e-12)


@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([2.5, 4.0], "max", (1, 4.0)),
        ([4.0, 2.5], "max", (0, 4.0)),
        ([2.5, 4.0], "min", (0, 2.5)),
        ([4.0, 2.5], "min", (1, 2.5)),
    ],
)
def test_worst(values, sense, expected):
    assert measure.worst(values, sense) == expected


def two_pole_loop(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def test_phase_margin_of_two_pole_loop():
    gain, pole1, pole2 = 1000.0, 1e3, 1e6
    freq = np.logspace(1, 9, 161)

    # Unity gain solves a quadratic in f squared
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))

    margin = measure.phase_margin(freq, two_pole_loop(freq, gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.01)


def test_phase_margin_without_crossing_raises():
    freq = np.logspace(1, 9, 161)
    with pytest.raises(measure.MeasureError, match="never falls through unity"):
        measure.phase_margin(freq, two_pole_loop(freq, 0.5, 1e3, 1e6))


def test_settle_time_refuses_a_tank_that_never_starts():
    time = np.linspace(0, 40e-9, 40001)
    tank = 1e-3 * np.exp(-time / TAU) * np.sin(2 * np.pi * 4e9 * time) + 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.settle_time(time, tank, T0) >= 0
    with pytest.raises(measure.MeasureError, match="has not started"):
        measure.settle_time(time, tank, T0, min_final=0.1)


def logistic_tank(time, tau, start=1e-3, final=1.0):
    """A tank whose envelope grows as exp(t / tau) from start and saturates at final."""
    since = np.clip(time - T0, 0, None)
    grow = start * np.exp(since / tau)
    return grow / (1 + grow / final) * np.sin(2 * np.pi * F_TANK * since)


def test_growth_time_of_exponential_start():
    time = simulator_grid(40e-9)
    growth = measure.growth_time(time, logistic_tank(time, 1.5e-9), T0)
    # Between 1% and 10% of the final envelope the saturation lowers the slope by at most a tenth.
    assert growth == pytest.approx(1.5e-9, rel=0.06)


def test_growth_time_refuses_a_tank_that_starts_above_the_low_level():
    time = simulator_grid(40e-9)
    with pytest.raises(measure.MeasureError, match="never under"):
        measure.growth_time(time, logistic_tank(time, 1.5e-9, start=0.05), T0)


def test_growth_time_refuses_a_tank_that_never_starts():
    time = np.linspace(0, 40e-9, 40001)
    tank = 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(measure.MeasureError, match="has not started"):
        measure.growth_time(time, tank, T0, min_final=0.1)


def drain(time, dc_after, amplitude=0.8, cycles=3):
    """A bank drain swung by the tank about 0 V for a few cycles, then about dc_after."""
    dc = np.where(time < cycles / F_TANK, 0.0, dc_after)
    return dc - amplitude * np.sin(2 * np.pi * F_TANK * time)


@pytest.mark.parametrize("level", [-0.3, -0.5])
def test_time_below_of_a_swinging_drain(level):
    time = simulator_grid(5e-9)
    omega = 2 * np.pi * F_TANK
    onset = np.arcsin(-level / 0.8)
    span, total = measure.time_below(time, drain(time, 2.0), level, 0.0, 4e-9)
    assert span == pytest.approx(2 / F_TANK + (np.pi - onset) / omega, abs=1e-12)
    assert total == pytest.approx(3 * (np.pi - 2 * onset) / omega, abs=3e-12)


def test_time_below_counts_a_spell_under_way_at_the_start():
    time = simulator_grid(5e-9)
    omega = 2 * np.pi * F_TANK
    quarter = 0.25 / F_TANK
    onset = np.arcsin(0.3 / 0.8)
    span, total = measure.time_below(time, drain(time, 2.0, cycles=1), -0.3, quarter, 4e-9)
    assert span == pytest.approx((np.pi - onset) / omega - quarter, abs=1e-12)
    assert total == pytest.approx(span, abs=1e-12)


def test_time_below_of_a_drain_that_never_dips():
    time = simulator_grid(5e-9)
    assert measure.time_below(time, drain(time, 2.0, amplitude=0.2), -0.3, 0.0, 4e-9) == (0.0, 0.0)


def test_time_below_refuses_a_spell_without_end():
    time = simulator_grid(5e-9)
    with pytest.raises(measure.MeasureError, match="still under"):
        measure.time_below(time, drain(time, 2.0), -0.3, 0.0, 0.25 / F_TANK)


def stepped_tank(time, t_step, f_before, f_after, tau):
    """A tank whose frequency moves from f_before to f_after exponentially from t_step, with phase
    integrated exactly."""
    since = np.clip(time - t_step, 0, None)
    before = np.minimum(time, t_step)
    cycles = f_before * before + f_after * since + (f_before - f_after) * tau * (1 - np.exp(-since / tau))
    return 0.8 * np.sin(2 * np.pi * cycles)


@pytest.mark.parametrize("f_before", [F_TANK - 100e6, F_TANK + 100e6])
@pytest.mark.parametrize("tolerance", [10e6, 1e6])
def test_frequency_settle_time_of_an_exponential_step(f_before, tolerance):
    time = simulator_grid(40e-9)
    tank = stepped_tank(time, T0, f_before, F_TANK, TAU)
    settle, final = measure.frequency_settle_time(time, tank, T0, 40e-9, tolerance, 5e-9)
    assert final == pytest.approx(F_TANK, rel=1e-5)
    # The cycle that ends the settling holds the instant the band is reached
    assert settle == pytest.approx(TAU * np.log(100e6 / tolerance), abs=1 / F_TANK)


def test_frequency_settle_time_refuses_a_slow_tail():
    time = simulator_grid(40e-9)
    tank = stepped_tank(time, T0, F_TANK - 100e6, F_TANK, 20e-9)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.frequency_settle_time(time, tank, T0, 40e-9, 1e6, 5e-9)


def test_frequency_settle_time_of_a_steady_tank():
    time = simulator_grid(20e-9)
    tank = stepped_tank(time, T0, F_TANK, F_TANK, TAU)
    settle, final = measure.frequency_settle_time(time, tank, T0, 20e-9, 1e6, 5e-9)
    assert 0 <= settle <= 1 / F_TANK
    assert final == pytest.approx(F_TANK, rel=1e-6)


# PIN CHARGE

C_PIN = 1.5e-12
STEP_AT = 6e-9
WINDOW = (20e-9, 32e-9)


def pin_record(step_v, scale=1.0, stop=32e-9):
    """A pin at 0.9 V that steps by step_v at 6 ns and sags back 30 % of it with 4 ns, with C_PIN's charge,
    a 2f and an f ripple charge and a slow drift beside it. scale multiplies the current only."""
    # A step ten times finer than the tank's, so the ripple's own trapezoid error stays small
    steps = np.random.default_rng(3).uniform(0.2e-12, 1.2e-12, int(stop / 0.2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    omega = 2 * np.pi * F_TANK
    ramp = np.clip((time - STEP_AT) / 50e-12, -40, 40)
    edge = 0.5 * (1 + np.tanh(ramp))
    edge_slope = 0.5 / 50e-12 / np.cosh(ramp) ** 2
    sag = np.exp(-np.clip(time - STEP_AT, 0, None) / 4e-9)
    sag_slope = np.where(time > STEP_AT, -sag / 4e-9, 0.0)
    level = step_v * edge * (1 - 0.3 * sag)
    level_slope = step_v * (edge_slope * (1 - 0.3 * sag) - 0.3 * edge * sag_slope)
    voltage = 0.9 + level + 0.02 * np.sin(2 * omega * time)
    current = (C_PIN * (level_slope + 0.02 * 2 * omega * np.cos(2 * omega * time))
               + 0.3e-12 * 2 * omega * np.cos(2 * omega * time + 1.1)
               + 0.05e-12 * omega * np.cos(omega * time + 0.2)
               + 250e-15 / 3e-9 * np.exp(-time / 3e-9) - 300e-9)
    edges = measure.crossings(time, np.sin(omega * time + 0.7), 0.0, "rise")
    return time, scale * current, voltage, edges


def test_cycle_means_of_a_ramp_and_a_sine():
    time = simulator_grid(4e-9)
    edges = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    ramp = 2e9 * time
    np.testing.assert_allclose(measure.cycle_means(time, ramp, edges), [2.0, 4.0], rtol=1e-9)
    sine = 1.0 + np.sin(2 * np.pi * 1e9 * time)
    np.testing.assert_allclose(measure.cycle_means(time, sine, edges), [1.0, 1.0], atol=2e-3)


def test_cycle_charge_of_a_constant_current():
    # 1 mA carries 1 pC a ns, so the charge's mean over a cycle is its value at the cycle's middle
    time = simulator_grid(4e-9)
    edges = np.array([0.5e-9, 1.5e-9, 3.5e-9])
    charge = measure.cycle_charge(time, np.full(time.size, 1e-3), edges)
    np.testing.assert_allclose(charge, [1e-12, 2.5e-12], rtol=1e-9)


def test_step_capacitance_through_ripple_drift_and_sag():
    capacitance = measure.step_capacitance(pin_record(10e-3), pin_record(0.0), *WINDOW)
    assert capacitance == pytest.approx(C_PIN, rel=0.01)


def test_step_capacitance_keeps_the_sign_and_scale_of_the_current():
    capacitance = measure.step_capacitance(pin_record(10e-3, scale=-2.0), pin_record(0.0, scale=-2.0), *WINDOW)
    assert capacitance == pytest.approx(-2 * C_PIN, rel=0.01)


def test_step_capacitance_takes_the_runs_in_their_order():
    # swapped runs give the same capacitance, since charge and voltage both change sign
    capacitance = measure.step_capacitance(pin_record(0.0), pin_record(10e-3), *WINDOW)
    assert capacitance == pytest.approx(C_PIN, rel=0.01)


def test_step_capacitance_refuses_a_window_without_whole_cycles():
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.step_capacitance(pin_record(10e-3), pin_record(0.0), 20e-9, 20.5e-9)


def test_step_capacitance_refuses_runs_that_do_not_step():
    with pytest.raises(measure.MeasureError, match="differs by only"):
        measure.step_capacitance(pin_record(0.0), pin_record(0.0), *WINDOW)


def test_step_capacitance_refuses_edges_outside_the_record():
    time, current, voltage, edges = pin_record(10e-3, stop=20e-9)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.step_capacitance((time, current, voltage, np.append(edges, 21e-9)), pin_record(0.0), *WINDOW)
