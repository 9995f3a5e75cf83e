import numpy as np
import pytest

from benches import buffer, dac, divider, pump, regulator, ring, sampler
from benches.measure import MeasureError, following_delays, time_average, value_at
from benches.spice import Context, SimulationError

STEP = 1e-12


def pulses(time, rises, width, edge=20e-12, low=0.0, high=1.0):
    """Trapezoid pulses that start to rise at each of rises; at mid-level each is width + edge wide."""
    corners, levels = [time[0] - 1.0], [low]
    for rise in rises:
        corners += [rise, rise + edge, rise + edge + width, rise + 2 * edge + width]
        levels += [low, high, high, low]
    return np.interp(time, corners, levels)


def grid(stop, step=STEP):
    return np.arange(0, stop + step / 2, step)


# SHARED HELPERS
def test_following_delays_takes_the_next_arrival():
    delays = following_delays([1.0, 2.0, 3.0], [1.2, 2.5, 2.6])
    assert delays == pytest.approx([0.2, 0.5])
    assert following_delays([1.0], [1.0, 1.4]) == pytest.approx([0.4])
    assert following_delays([1.0], []).size == 0


def test_following_delays_refuses_garbled_edges():
    with pytest.raises(MeasureError):
        following_delays([2.0, 1.0], [3.0])
    with pytest.raises(MeasureError):
        following_delays([1.0], [np.nan])
    with pytest.raises(MeasureError):
        following_delays([[1.0]], [2.0])


def test_time_average_whole_record_and_window():
    time = np.array([0.0, 1.0, 3.0, 10.0])
    assert time_average(time, time) == pytest.approx(5.0)
    assert time_average(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0)
    step = np.where(time < 2.5, 0.0, 1.0)
    assert time_average(time, step, 3.0, 10.0) == pytest.approx(1.0)


def test_time_average_refuses_garbled_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        time_average(time, np.zeros(10))
    with pytest.raises(MeasureError):
        time_average(time, np.zeros(11), 0.5, 1.5)
    with pytest.raises(MeasureError):
        time_average(time[::-1], np.zeros(11))
    with pytest.raises(MeasureError):
        time_average(time, np.full(11, np.nan))
    with pytest.raises(MeasureError):
        time_average([1.0], [2.0])


def test_value_at_interpolates_inside_the_axis():
    axis = np.array([0.1, 0.2, 0.4])
    assert value_at(axis, [1.0, 3.0, 7.0], 0.3) == pytest.approx(5.0)
    assert value_at(axis, [1.0, 3.0, 7.0], 0.4) == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        value_at(axis, [1.0, 3.0, 7.0], 0.5)
    with pytest.raises(MeasureError):
        value_at(axis[::-1], [1.0, 3.0, 7.0], 0.3)
    with pytest.raises(MeasureError):
        value_at(axis, [1.0, 3.0], 0.3)


# RING
RING_PERIOD = 250e-12


def ring_wave(stop=6e-9, period=RING_PERIOD, width=60e-12):
    time = grid(stop)
    rises = np.arange(10e-12, stop - period, period)
    return time, pulses(time, rises, width)


def test_settled_period_known_ring():
    time, wave = ring_wave()
    period, first, last = ring.settled_period(time, wave, 0.5)
    assert period == pytest.approx(RING_PERIOD, rel=1e-6)
    # Rising crossings sit at 20 ps + k * 250 ps; the falling ones 80 ps later.
    assert first == pytest.approx(2.02e-9, abs=1e-15)
    assert last == pytest.approx(5.52e-9, abs=1e-15)
    time, wave = ring_wave(period=RING_PERIOD / 2)
    assert ring.settled_period(time, wave, 0.5)[0] == pytest.approx(RING_PERIOD / 2, rel=1e-6)


def test_settled_period_refuses_unsettled_or_stopped_ring():
    time = grid(6e-9)
    rises = np.concatenate([np.arange(10e-12, 4e-9, RING_PERIOD), np.arange(4.01e-9, 5.7e-9, 1.1 * RING_PERIOD)])
    with pytest.raises(SimulationError):
        ring.settled_period(time, pulses(time, rises, 60e-12), 0.5)
    with pytest.raises(SimulationError) as stopped:
        ring.settled_period(time, pulses(time, np.arange(10e-12, 3e-9, RING_PERIOD), 60e-12), 0.5)
    assert not isinstance(stopped.value, ring.ShortRun)
    # A slow ring that shows three periods after start-up asks for a longer run.
    with pytest.raises(ring.ShortRun) as short:
        ring.settled_period(time, pulses(time, np.arange(10e-12, 5.9e-9, 1.1e-9), 300e-12), 0.5)
    assert short.value.ghz == pytest.approx(1 / 1.1, rel=1e-3)
    _, wave = ring_wave()
    wave[3000] = np.nan
    with pytest.raises(MeasureError):
        ring.settled_period(time, wave, 0.5)


def test_short_stop_holds_the_counted_periods_at_any_frequency():
    for ghz in (0.8, 1.5, 4.0, 9.0):
        stop = ring.short_stop(ghz)
        assert stop >= ring.SETTLE + (ring.LEAST_PERIODS + 2) / (0.85 * ghz * 1e9)
        assert round(stop * 1e10) == pytest.approx(stop * 1e10, abs=1e-6)
    assert ring.short_stop(1.0) > ring.STOP > ring.short_stop(4.0)
    assert ring.short_stop(2.0, share=1) < ring.short_stop(2.0)
    assert ring.ShortRun("short", 1.0).longer(ring.STOP) == ring.short_stop(1.0)
    assert ring.ShortRun("short", 3.0).longer(ring.STOP) == pytest.approx(ring.LONGER * ring.STOP)
    for ghz in (0.0, -1.0, float("nan")):
        with pytest.raises(SimulationError):
            ring.short_stop(ghz)
    for share in (0.0, 1.5):
        with pytest.raises(SimulationError):
            ring.short_stop(2.0, share=share)


def test_frequency_and_current_units_and_sign():
    time, wave = ring_wave()
    current = -2e-3 - 1e-3 * np.sin(2 * np.pi * time / RING_PERIOD)
    ghz, drawn = ring.frequency_and_current(time, wave, current, 0.5)
    assert ghz == pytest.approx(4.0, rel=1e-6)
    assert drawn == pytest.approx(2e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        ring.frequency_and_current(time, wave, current[:-1], 0.5)


def band_table(low=1.0, width=0.6, step=0.5):
    return {band: (low + step * band, low + step * band + width) for band in ring.BANDS}


def test_least_overlap_even_bands():
    assert ring.least_overlap(band_table()) == pytest.approx(100 * 0.1 / 0.6)


def test_least_overlap_picks_worst_pair_in_either_place():
    first = band_table()
    first[0] = (1.0, 1.55)
    assert ring.least_overlap(first) == pytest.approx(100 * 0.05 / 0.6)
    last = band_table()
    last[7] = (4.56, 5.1)
    assert ring.least_overlap(last) == pytest.approx(100 * 0.04 / 0.6)
    # A gap between bands is a negative overlap.
    gap = band_table()
    gap[4] = (3.7, 4.3)
    assert ring.least_overlap(gap) == pytest.approx(100 * (3.1 - 3.7) / 0.6)


def test_least_overlap_shares_the_wider_band():
    # The faster band of the worst pair is the wider one, then the slower.
    table = band_table()
    table[3] = (2.5, 3.5)
    assert ring.least_overlap(table) == pytest.approx(100 * (2.6 - 2.5) / 1.0)
    table = band_table()
    table[3] = (2.1, 3.05)
    assert ring.least_overlap(table) == pytest.approx(100 * (3.05 - 3.0) / 0.95)


def test_least_overlap_refuses_garbled_table():
    table = band_table()
    table[5] = (3.6, 3.5)
    with pytest.raises(SimulationError):
        ring.least_overlap(table)
    table = band_table()
    table[2] = (np.nan, 2.6)
    with pytest.raises(SimulationError):
        ring.least_overlap(table)
    table = band_table()
    del table[6]
    with pytest.raises(SimulationError):
        ring.least_overlap(table)


def test_first_guess_band_nearest_mid_window():
    band, vreg = ring.first_guess(band_table())
    # Band 5 spans 3.5 to 4.1 GHz: 4 GHz five sixths up the window. Band 6 meets it at the low end.
    assert band == 5
    assert vreg == pytest.approx(ring.VREG_LOW + (ring.VREG_HIGH - ring.VREG_LOW) * 0.5 / 0.6)
    with pytest.raises(SimulationError):
        ring.first_guess({band: (2.0, 2.0) for band in ring.BANDS})


def test_secant_step_meets_the_target():
    assert ring.secant_step([(0.50, 3.8), (0.60, 4.2)]) == pytest.approx(0.55)
    assert ring.secant_step([(0.60, 4.2), (0.50, 3.8)]) == pytest.approx(0.55)
    assert ring.secant_step([(0.50, 3.0), (0.52, 3.9), (0.54, 4.1)]) == pytest.approx(0.53)
    with pytest.raises(SimulationError):
        ring.secant_step([(0.50, 4.1), (0.52, 4.1)])


def test_window_gain_over_the_window():
    table = band_table()
    span = ring.VREG_HIGH - ring.VREG_LOW
    assert ring.window_gain(table, 2) == pytest.approx(0.6 / span)
    table[4] = (3.0, 4.5)
    assert ring.window_gain(table, 4) == pytest.approx(1.5 / span)
    table[4] = (4.5, 3.0)
    with pytest.raises(SimulationError):
        ring.window_gain(table, 4)
    table[4] = (np.nan, 3.0)
    with pytest.raises(SimulationError):
        ring.window_gain(table, 4)


def test_tuning_gain_signs():
    kf, kreg = ring.tuning_gains((4.1, 3.9), (3.95, 4.05))
    assert kf == pytest.approx(2.0)
    assert kreg == pytest.approx(5.0)
    kf, kreg = ring.tuning_gains((3.9, 4.1), (4.05, 3.95))
    assert kf == pytest.approx(-2.0)
    assert kreg == pytest.approx(-5.0)


# DIVIDER
INPUT_PERIOD = 250e-12


def test_divider_tests_ring_ends_at_every_corner():
    for corner, (lowest, highest) in divider.RING_RANGE_GHZ.items():
        assert lowest < 4 < highest
        tested = divider.tested_frequencies(corner)
        assert tested == pytest.approx([lowest * 1e9, 4e9, 1.1 * highest * 1e9])
    slow, fast = divider.tested_frequencies("ss"), divider.tested_frequencies("ff")
    assert slow[0] < fast[0] and slow[-1] < fast[-1]
    with pytest.raises(SimulationError):
        divider.tested_frequencies("hot")


def divided(ratio, count=6, stop=None):
    period = ratio * INPUT_PERIOD
    stop = stop or (count + 1) * period
    time = grid(stop)
    return time, pulses(time, np.arange(100e-12, stop - period / 2, period), period / 2 - 20e-12)


def test_divides_by_the_right_ratio():
    time, wave = divided(8)
    assert divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 8)
    assert not divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 16)
    assert not divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 4)
    time, wave = divided(16)
    assert divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 16)
    assert not divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 8)


def test_divides_fails_on_extra_or_missing_edges():
    time, wave = divided(8)
    glitch = wave + pulses(time, [5.3e-9], 10e-12)
    assert not divider.divides(time, np.minimum(glitch, 1.0), 0.5, 0, INPUT_PERIOD, 8)
    stuck = np.where(time > 6e-9, 0.0, wave)
    assert not divider.divides(time, stuck, 0.5, 0, INPUT_PERIOD, 8)
    late = np.where(time < 4e-9, 0.0, wave)
    assert not divider.divides(time, late, 0.5, 0, INPUT_PERIOD, 8)
    assert not divider.divides(time, np.zeros(time.size), 0.5, 0, INPUT_PERIOD, 8)


def test_divides_counts_only_after_start():
    time, wave = divided(8)
    early = np.minimum(wave + pulses(time, [1.5e-9], 10e-12), 1.0)
    assert not divider.divides(time, early, 0.5, 0, INPUT_PERIOD, 8)
    assert divider.divides(time, early, 0.5, 2e-9, INPUT_PERIOD, 8)


def test_divides_refuses_garbled_wave():
    time, wave = divided(8)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        divider.divides(time, wave, 0.5, 0, INPUT_PERIOD, 8)
    with pytest.raises(MeasureError):
        divider.divides(time[::-1], wave, 0.5, 0, INPUT_PERIOD, 8)


def test_working_range_either_end():
    assert divider.working_range({2e9: True, 4e9: True, 7e9: False}) == (2e9, 4e9)
    assert divider.working_range({2e9: False, 4e9: True, 7e9: True}) == (4e9, 7e9)
    assert divider.working_range({2e9: False, 4e9: True, 7e9: False}) == (4e9, 4e9)


def test_working_range_refuses_gap_or_nothing():
    with pytest.raises(SimulationError):
        divider.working_range({2e9: True, 4e9: False, 7e9: True})
    with pytest.raises(SimulationError):
        divider.working_range({2e9: False, 4e9: False})
    with pytest.raises(SimulationError):
        divider.working_range({})


# BUFFER
BUFFER_PERIOD = 1 / 4.5e9


def clock_pair(rise_delay, fall_delay, count=8):
    """Input 0..0.555 V and output 0..0.7 V clocks; the output follows each input edge by its delay."""
    time = grid(count * BUFFER_PERIOD)
    rises = np.arange(count - 1) * BUFFER_PERIOD + 10e-12
    width = BUFFER_PERIOD / 2 - 20e-12
    inputs = pulses(time, rises, width, high=0.555)
    outputs = pulses(time, rises + rise_delay, width + fall_delay - rise_delay, high=0.7)
    return time, inputs, outputs


def test_edge_delays_rising_then_falling():
    time, inputs, outputs = clock_pair(12e-12, 18e-12)
    rising, falling = buffer.edge_delays(time, inputs, outputs, 0.2775, 0.35, 2 * BUFFER_PERIOD)
    assert rising == pytest.approx(12e-12, abs=1e-15)
    assert falling == pytest.approx(18e-12, abs=1e-15)
    rising, falling = buffer.edge_delays(*clock_pair(18e-12, 12e-12), 0.2775, 0.35, 2 * BUFFER_PERIOD)
    assert (rising, falling) == pytest.approx((18e-12, 12e-12), abs=1e-15)


def test_edge_delays_refuses_silent_or_garbled_output():
    time, inputs, outputs = clock_pair(12e-12, 18e-12)
    with pytest.raises(SimulationError):
        buffer.edge_delays(time, inputs, np.zeros(time.size), 0.2775, 0.35, 2 * BUFFER_PERIOD)
    outputs[50] = np.inf
    with pytest.raises(MeasureError):
        buffer.edge_delays(time, inputs, outputs, 0.2775, 0.35, 2 * BUFFER_PERIOD)


def quadrature(angles, count=8):
    time = grid(count * BUFFER_PERIOD)
    width = BUFFER_PERIOD / 2 - 20e-12
    waves = [pulses(time, np.arange(count - 1) * BUFFER_PERIOD + 10e-12 + angle / 360 * BUFFER_PERIOD, width)
             for angle in angles]
    return time, waves


def test_spacings_exact_quadrature():
    time, waves = quadrature([0, 90, 180, 270])
    angles = buffer.spacings(time, waves, 0.5, BUFFER_PERIOD, 2 * BUFFER_PERIOD)
    assert angles.min() == pytest.approx(90, abs=1e-3)
    assert angles.max() == pytest.approx(90, abs=1e-3)


def test_spacings_skew_either_way():
    for angles in ([0, 85, 180, 270], [0, 95, 180, 270]):
        time, waves = quadrature(angles)
        found = buffer.spacings(time, waves, 0.5, BUFFER_PERIOD, 2 * BUFFER_PERIOD)
        assert found.min() == pytest.approx(85, abs=1e-3)
        assert found.max() == pytest.approx(95, abs=1e-3)


def test_spacings_show_swapped_outputs():
    time, waves = quadrature([0, 180, 90, 270])
    found = buffer.spacings(time, waves, 0.5, BUFFER_PERIOD, 2 * BUFFER_PERIOD)
    assert found.max() == pytest.approx(270, abs=1e-3)


def test_spacings_refuse_missing_output():
    time, waves = quadrature([0, 90, 180, 270])
    with pytest.raises(SimulationError):
        buffer.spacings(time, waves[:3], 0.5, BUFFER_PERIOD, 2 * BUFFER_PERIOD)
    waves[2] = np.zeros(time.size)
    with pytest.raises(SimulationError):
        buffer.spacings(time, waves, 0.5, BUFFER_PERIOD, 2 * BUFFER_PERIOD)


def test_check_swing():
    time, _, outputs = clock_pair(12e-12, 18e-12)
    buffer.check_swing("full", time, outputs, BUFFER_PERIOD, 0.7)
    with pytest.raises(SimulationError):
        buffer.check_swing("short", time, 0.1 + 0.5 * outputs, BUFFER_PERIOD, 0.7)
    with pytest.raises(SimulationError):
        buffer.check_swing("late", time, outputs, 10 * BUFFER_PERIOD, 0.7)
    outputs[-1] = np.nan
    with pytest.raises(SimulationError):
        buffer.check_swing("garbled", time, outputs, BUFFER_PERIOD, 0.7)


def test_drawn_takes_the_larger_drawn_current():
    assert buffer.drawn(-1e-6, -3e-6) == pytest.approx(3e-6)
    assert buffer.drawn(-3e-6, -1e-6) == pytest.approx(3e-6)
    assert buffer.drawn(2e-6, -1e-6) == pytest.approx(1e-6)


# SAMPLER
REF_RISES = np.array([1e-9, 2e-9, 3e-9, 4e-9])


def sampler_waves(offsets, bb_edges, stop=5e-9):
    """REF every ns, DIV offset from it, BB starting low and crossing mid-level at the given times."""
    time = grid(stop)
    ref = pulses(time, REF_RISES, 0.48e-9)
    div = pulses(time, REF_RISES + np.asarray(offsets), 0.48e-9)
    corners, levels = [0.0], [0.0]
    for edge in bb_edges:
        corners += [edge - 10e-12, edge + 10e-12]
        levels += [levels[-1], 1.0 - levels[-1]]
    return time, ref, div, np.interp(time, corners, levels)


def test_decisions_offsets_bits_and_delays():
    # BB rises 40 ps after the second REF rise and falls 60 ps after the fourth.
    time, ref, div, bb = sampler_waves([10e-12, -5e-12, 20e-12, -30e-12], [2.04e-9, 4.06e-9])
    offsets, bits, delays = sampler.decisions(time, ref, div, bb, 0.5, 4)
    assert offsets == pytest.approx([10e-12, -5e-12, 20e-12, -30e-12], abs=1e-15)
    assert list(bits) == [False, True, True, False]
    assert delays[0] is None and delays[2] is None
    assert delays[1] == pytest.approx(30e-12, abs=1e-15)
    assert delays[3] == pytest.approx(50e-12, abs=1e-15)


def test_decisions_infinite_delay_when_bb_moves_late():
    # BB rises after the second REF fall, so the third cycle sees the change without an edge inside it.
    time, ref, div, bb = sampler_waves([0, 0, 0, 0], [2.7e-9])
    _, bits, delays = sampler.decisions(time, ref, div, bb, 0.5, 4)
    assert list(bits) == [False, False, True, True]
    assert delays[2] == np.inf


def test_decisions_refuse_wrong_count_or_garbled_wave():
    time, ref, div, bb = sampler_waves([0, 0, 0, 0], [2.04e-9])
    with pytest.raises(SimulationError):
        sampler.decisions(time, ref, div, bb, 0.5, 5)
    ref[10] = np.nan
    with pytest.raises(MeasureError):
        sampler.decisions(time, ref, div, bb, 0.5, 4)


FIRST = sampler.WARMUP + sampler.POWER_CYCLES


def sweep_record(offsets, after_low, after_high):
    """Port offsets and bits of a sweep: BB is 1 where the offset lies below the flip point in force."""
    port_offsets, bits = [0.0] * FIRST, [False] * FIRST
    for offset in offsets:
        port_offsets += [sampler.ANCHOR, offset, -sampler.ANCHOR, offset]
        bits += [False, offset < after_low, True, offset < after_high]
    return np.array(port_offsets), np.array(bits)


def test_flip_after_each_held_state():
    offsets = np.arange(-2, 2.5, 1) * 1e-12
    port_offsets, bits = sweep_record(offsets, -0.5e-12, 0.5e-12)
    low, step = sampler.flip(port_offsets, bits, FIRST, False)
    high, _ = sampler.flip(port_offsets, bits, FIRST, True)
    assert low == pytest.approx(-0.5e-12)
    assert high == pytest.approx(0.5e-12)
    assert step == pytest.approx(1e-12)
    port_offsets, bits = sweep_record(offsets, 1.5e-12, -1.5e-12)
    assert sampler.flip(port_offsets, bits, FIRST, False)[0] == pytest.approx(1.5e-12)
    assert sampler.flip(port_offsets, bits, FIRST, True)[0] == pytest.approx(-1.5e-12)


def test_flip_refuses_no_flip_or_non_monotonic():
    offsets = np.arange(-2, 2.5, 1) * 1e-12
    port_offsets, bits = sweep_record(offsets, 5e-12, 5e-12)
    with pytest.raises(SimulationError):
        sampler.flip(port_offsets, bits, FIRST, False)
    port_offsets, bits = sweep_record(offsets, 0, 0)
    bits[FIRST + 1] = False
    with pytest.raises(SimulationError):
        sampler.flip(port_offsets, bits, FIRST, False)
    port_offsets[FIRST + 5] = np.nan
    with pytest.raises(SimulationError):
        sampler.flip(port_offsets, bits, FIRST, True)


def power_delays(values):
    return [None] * (sampler.WARMUP + 1) + list(values)


def test_bb_valid_takes_the_longest_delay():
    assert sampler.bb_valid(power_delays([30e-12, 45e-12, 30e-12, 30e-12, 30e-12, 30e-12, 30e-12])) == pytest.approx(45e-12)
    assert sampler.bb_valid(power_delays([30e-12, 30e-12, 30e-12, 30e-12, 30e-12, 30e-12, 45e-12])) == pytest.approx(45e-12)
    # The first sweep cycle lies outside the power section.
    assert sampler.bb_valid(power_delays([30e-12] * 7 + [90e-12])) == pytest.approx(30e-12)


def test_bb_valid_refuses_unsettled_or_idle_bb():
    with pytest.raises(SimulationError):
        sampler.bb_valid(power_delays([30e-12, np.inf, 30e-12, 30e-12, 30e-12, 30e-12, 30e-12]))
    with pytest.raises(SimulationError):
        sampler.bb_valid(power_delays([30e-12, None, None, 30e-12, None, 30e-12, 30e-12]))
    with pytest.raises(SimulationError):
        sampler.bb_valid(power_delays([30e-12]))


def test_driver_skew():
    offsets = np.arange(-20, 20.5, 5) * 1e-12
    port_offsets, _ = sweep_record(offsets + 3e-12, 0, 0)
    assert sampler.driver_skew(port_offsets, offsets) == pytest.approx(3e-12)
    with pytest.raises(SimulationError):
        sampler.driver_skew(port_offsets[:-4], offsets)


def test_offset_figures_keep_sign_and_order():
    assert sampler.offset_figures(-0.5e-12, 0.8e-12) == pytest.approx((0.8e-12, 1.3e-12))
    assert sampler.offset_figures(-0.9e-12, 0.2e-12) == pytest.approx((-0.9e-12, 1.1e-12))
    assert sampler.offset_figures(0.4e-12, -0.2e-12) == pytest.approx((0.4e-12, -0.6e-12))


# DAC
def test_code_lines():
    assert dac.code_lines(0) == ([False] * 31, [False] * 4)
    assert dac.code_lines(15) == ([False] * 31, [True] * 4)
    assert dac.code_lines(16) == ([True] + [False] * 30, [False] * 4)
    assert dac.code_lines(261) == ([True] * 16 + [False] * 15, [True, False, True, False])
    assert dac.code_lines(511) == ([True] * 31, [True] * 4)
    with pytest.raises(ValueError):
        dac.code_lines(512)
    with pytest.raises(ValueError):
        dac.code_lines(-1)


LSB = 128e-6


def transfer(steps):
    """VREF at the bench's codes on a 128 uV line, with the given codes moved by a share of an LSB."""
    vref = {code: 0.35 + code * LSB for code in dac.CODES}
    for code, shift in steps.items():
        vref[code] += shift * LSB
    return vref


def test_transfer_lsb_and_dnl_either_carry():
    lsb, dnl = dac.transfer(transfer({16: 0.5, 255: 0.2}))
    assert lsb == pytest.approx(LSB)
    assert dnl == pytest.approx(0.5)
    lsb, dnl = dac.transfer(transfer({16: 0.2, 256: -0.8}))
    assert dnl == pytest.approx(0.8)
    assert dac.transfer(transfer({}))[1] == pytest.approx(0, abs=1e-9)


def test_transfer_refuses_falling_or_garbled_transfer():
    vref = transfer({})
    vref[511] = vref[0] - LSB
    with pytest.raises(SimulationError):
        dac.transfer(vref)
    vref = transfer({})
    vref[256] = float("nan")
    with pytest.raises(SimulationError):
        dac.transfer(vref)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    rising = 0.35 * (1 - np.exp(-time / 100e-9))
    # Within 5 mV of 0.35 V after 100 ns * ln(70).
    assert dac.settling_time(time, rising, 5e-3) == pytest.approx(100e-9 * np.log(70), rel=1e-3)
    assert dac.settling_time(time, 0.35 - rising, 5e-3) == pytest.approx(100e-9 * np.log(70), rel=1e-3)
    assert dac.settling_time(time + 1e-6, rising, 5e-3) == pytest.approx(100e-9 * np.log(70), rel=1e-3)
    assert dac.settling_time(time, np.full(time.size, 0.35), 5e-3) == 0.0


def test_settling_time_refuses_an_unsettled_or_garbled_record():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SimulationError):
        dac.settling_time(time, np.sin(2 * np.pi * 10e6 * time), 1e-3)
    with pytest.raises(SimulationError):
        dac.settling_time(time, np.full(time.size, np.nan), 1e-3)
    with pytest.raises(SimulationError):
        dac.settling_time(time[::-1], time, 1e-3)
    with pytest.raises(SimulationError):
        dac.settling_time(time, time[:-1], 1e-3)
    with pytest.raises(SimulationError):
        dac.settling_time(time, time, 0)


def test_supply_move_keeps_sign_and_picks_the_largest_either_order():
    low = {0: 0.300, 256: 0.340, 511: 0.380}
    assert dac.supply_move(low, {0: 0.302, 256: 0.335, 511: 0.381}) == pytest.approx(-0.005)
    assert dac.supply_move(low, {0: 0.305, 256: 0.338, 511: 0.381}) == pytest.approx(0.005)
    assert dac.supply_move({0: 0.305, 256: 0.338, 511: 0.381}, low) == pytest.approx(-0.005)


def test_supply_move_refuses_missing_or_garbled_levels():
    low = {0: 0.300, 256: 0.340, 511: 0.380}
    with pytest.raises(SimulationError):
        dac.supply_move(low, {0: 0.300, 256: 0.340})
    with pytest.raises(SimulationError):
        dac.supply_move(low, {0: 0.300, 256: float("nan"), 511: 0.380})
    with pytest.raises(SimulationError):
        dac.supply_move({}, {})
    vref = transfer({})
    del vref[15]
    with pytest.raises(SimulationError):
        dac.transfer(vref)


def test_settling_time_to_a_target():
    time = np.linspace(0, 2e-6, 20001)
    rising = 0.36 * (1 - np.exp(-time / 100e-9))
    # Within 5 mV of a 0.362 V target once the error to 0.36 V falls under 3 mV.
    assert dac.settling_time(time, rising, 5e-3, 0.362) == pytest.approx(100e-9 * np.log(120), rel=1e-3)
    assert dac.settling_time(time, rising, 5e-3, 0.358) == pytest.approx(100e-9 * np.log(0.36 / 0.007), rel=1e-3)
    # An end 20 mV from the target never settles.
    with pytest.raises(SimulationError):
        dac.settling_time(time, rising, 5e-3, 0.38)
    with pytest.raises(SimulationError):
        dac.settling_time(time, rising, 5e-3, float("nan"))


CELL = """.subckt bias_gen VDD VSS EN VBIAS
Nsense amp core_x VSS VSS nmos_lvt l=40n nfin=2
Ninvert gate amp VSS VSS nmos_slvt l=40n nfin=2
Nsensed amp2 core_x2 VSS VSS nmos_lvt l=40n nfin=2
.ends
.subckt other A B
Nsense A core_x B B nmos_lvt l=40n nfin=1
.ends other
"""


def test_broken_copy_moves_one_gate_and_injects():
    copy = dac.broken_copy(CELL, "bias_gen", "Nsense", "core_x")
    assert copy.startswith(".subckt bias_gen_break VDD VSS EN VBIAS\n")
    assert "Nsense amp loop_gate VSS VSS" in copy
    assert "Nsensed amp2 core_x2 VSS VSS" in copy
    assert "Vloop_break loop_gate core_x DC 0 AC 1" in copy
    assert copy.rstrip().endswith(".ends bias_gen_break")
    assert "nfin=1" not in copy
    copy = dac.broken_copy(CELL, "bias_gen", "Ninvert", "amp")
    assert "Ninvert gate loop_gate VSS VSS" in copy and "Nsense amp core_x" in copy


def test_broken_copy_refuses_a_missing_cell_device_or_gate():
    with pytest.raises(SimulationError):
        dac.broken_copy(CELL, "nokit_cell", "Nsense", "core_x")
    with pytest.raises(SimulationError):
        dac.broken_copy(CELL, "bias_gen", "Nmissing", "core_x")
    with pytest.raises(SimulationError):
        dac.broken_copy(CELL, "bias_gen", "Nsense", "amp")
    with pytest.raises(SimulationError):
        dac.broken_copy(CELL.replace("Ninvert gate amp", "Nsense gate core_x"), "bias_gen", "Nsense", "core_x")


def test_source_resistance_of_r_parallel_c():
    frequency = np.logspace(3, 9, 241)
    impedance = 1e3 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    # 1 kohm with 1 nF: 159 kHz pole.
    assert dac.source_resistance(frequency, impedance, 1e3) == pytest.approx(1e3, rel=1e-3)
    assert dac.source_resistance(frequency, impedance, 1e6) == pytest.approx(1e3 / np.hypot(1, 2 * np.pi), rel=1e-3)
    with pytest.raises(SimulationError):
        dac.source_resistance(frequency, impedance, 1e10)
    with pytest.raises(SimulationError):
        dac.source_resistance(frequency[::-1], impedance, 1e6)
    garbled = impedance.copy()
    garbled[5] = np.nan
    with pytest.raises(SimulationError):
        dac.source_resistance(frequency, garbled, 1e6)
    with pytest.raises(SimulationError):
        dac.source_resistance(frequency, impedance[:-1], 1e6)


# REGULATOR
FREQUENCY = 10 ** np.arange(4, 9.0001, 1 / 40)


def second_order(corner, damping):
    ratio = FREQUENCY / corner
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def test_bandwidth_first_order():
    corner, peaking = regulator.bandwidth(FREQUENCY, 0.9 / np.sqrt(1 + (FREQUENCY / 30e6) ** 2))
    assert corner == pytest.approx(30e6, rel=0.01)
    assert peaking == 0


def test_bandwidth_second_order_with_peaking():
    # Damping 0.5 peaks at 1/sqrt(0.75) and falls 3 dB at 1.272 times the natural frequency.
    corner, peaking = regulator.bandwidth(FREQUENCY, second_order(20e6, 0.5))
    assert corner == pytest.approx(1.272 * 20e6, rel=0.01)
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.01)


def test_bandwidth_refuses_flat_or_garbled_response():
    with pytest.raises(SimulationError):
        regulator.bandwidth(FREQUENCY, np.ones(FREQUENCY.size))
    magnitude = second_order(20e6, 0.5)
    magnitude[30] = np.nan
    with pytest.raises(SimulationError):
        regulator.bandwidth(FREQUENCY, magnitude)
    with pytest.raises(SimulationError):
        regulator.bandwidth(FREQUENCY[::-1], second_order(20e6, 0.5))
    with pytest.raises(SimulationError):
        regulator.bandwidth(FREQUENCY[:-1], second_order(20e6, 0.5))


def loop_gain(dc, poles):
    gain = np.full(FREQUENCY.size, dc, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * FREQUENCY / pole
    return gain


def test_loop_margin_one_and_two_poles():
    # One pole: crossover at dc times the pole, 90 degrees. A second pole at the crossover takes 45 more.
    crossover, margin = regulator.loop_margin(FREQUENCY, loop_gain(1000, [5e3 * 1.0001]))
    assert crossover == pytest.approx(5e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    crossover, margin = regulator.loop_margin(FREQUENCY, loop_gain(1000 * np.sqrt(2), [5e3, 5e6]))
    assert crossover == pytest.approx(5e6, rel=0.01)
    assert margin == pytest.approx(45, abs=0.5)


def test_loop_margin_refuses_wrong_sign_or_garbled_gain():
    with pytest.raises(SimulationError):
        regulator.loop_margin(FREQUENCY, -loop_gain(1000, [5e3]))
    with pytest.raises(SimulationError):
        regulator.loop_margin(FREQUENCY, loop_gain(0.5, [5e3]))
    with pytest.raises(SimulationError):
        regulator.loop_margin(FREQUENCY, loop_gain(1e9, [1e12]))
    garbled = loop_gain(1000, [5e3])
    garbled[40] = np.nan
    with pytest.raises(SimulationError):
        regulator.loop_margin(FREQUENCY, garbled)
    with pytest.raises(SimulationError):
        regulator.loop_margin(FREQUENCY[:-1], loop_gain(1000, [5e3]))


def test_dropout_limit():
    # Tracks 1.5 VREF with a fixed 2 mV error, then clamps at 0.62 V.
    vref = np.arange(0.30, 0.45, 0.0005)
    vreg = np.minimum(1.5 * vref - 0.002, 0.62)
    assert regulator.dropout_limit(vref, vreg) == pytest.approx(0.62, abs=0.001)
    assert regulator.dropout_limit(vref, np.minimum(1.5 * vref, 0.55)) == pytest.approx(0.55, abs=0.001)
    with pytest.raises(SimulationError):
        regulator.dropout_limit(vref, 1.5 * vref)
    with pytest.raises(SimulationError):
        regulator.dropout_limit(vref[::-1], vreg[::-1])
    with pytest.raises(SimulationError):
        regulator.dropout_limit(vref, np.full(vref.size, 0.3))


def test_held_limit():
    # 2 mV low while tracking, then clamped at 0.62 V: held to the last point within 1% of 1.5 VREF.
    vref = np.arange(0.2933, 0.45, 0.0005)
    vreg = np.minimum(1.5 * vref - 0.002, 0.62)
    assert regulator.held_limit(vref, vreg) == pytest.approx(0.62, abs=1e-9)
    assert regulator.held_limit(vref, np.minimum(1.5 * vref, 0.55)) == pytest.approx(0.55, abs=0.001)
    with pytest.raises(SimulationError):
        regulator.held_limit(vref, 1.5 * vref)
    with pytest.raises(SimulationError):
        regulator.held_limit(vref, 1.5 * vref + 0.006)
    with pytest.raises(SimulationError):
        regulator.held_limit(vref[::-1], vreg[::-1])
    with pytest.raises(SimulationError):
        regulator.held_limit(vref[:2], vreg[:2])


def test_settling_of_an_exponential():
    time = np.arange(0, 2e-6, 1e-9)
    start, constant = 10e-9, 50e-9
    signal = np.where(time < start, 0, 0.5 * (1 - np.exp(-(time - start) / constant)))
    settle, found = regulator.settling(time, signal, 0.5, start)
    assert settle == pytest.approx(constant * np.log(100), rel=0.01)
    assert found == pytest.approx(constant, rel=0.01)
    slow, _ = regulator.settling(time, 0.5 * (1 - np.exp(-np.maximum(time - start, 0) / (2 * constant))), 0.5, start)
    assert slow == pytest.approx(2 * settle, rel=0.02)
    with pytest.raises(SimulationError):
        regulator.settling(time, signal, 0.6, start)
    with pytest.raises(SimulationError):
        regulator.settling(time, signal[:-1], 0.5, start)
    with pytest.raises(SimulationError):
        regulator.settling(time[::-1], signal, 0.5, start)


NETLIST = """* cells
.subckt regulator VDD VSS EN IBIAS VREF VREG
Nmfb MIRROR FB TAIL VSS nmos_lvt l=40n nfin=32
Nmref GATE VREF TAIL VSS nmos_lvt l=40n nfin=32
Rtop VREG FB {20k*rscale}
.ends regulator
.subckt other A B
.ends other
"""


def test_open_loop_copy_moves_only_the_feedback_gate():
    copy = regulator.open_loop_copy(NETLIST)
    assert copy.startswith(".subckt regulator_open VDD VSS EN IBIAS VREF VREG FB FBGATE\n")
    assert "Nmfb MIRROR FBGATE TAIL VSS" in copy
    assert "Rtop VREG FB {20k*rscale}" in copy
    assert "other" not in copy and copy.rstrip().endswith(".ends regulator_open")


def test_open_loop_copy_refuses_a_changed_cell():
    with pytest.raises(SimulationError):
        regulator.open_loop_copy(NETLIST.replace("Nmfb MIRROR FB", "Nmfb MIRROR FBX"))
    with pytest.raises(SimulationError):
        regulator.open_loop_copy(NETLIST.replace("VREF VREG\n", "VREF VREG EXTRA\n", 1))
    with pytest.raises(SimulationError):
        regulator.open_loop_copy("* nothing\n")


def test_points():
    assert "seed_top" in regulator.points("ss") and "seed_top" not in regulator.points("tt")


def test_psr_db():
    magnitude = 1e-3 * np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
    assert regulator.psr_db(FREQUENCY, magnitude) == pytest.approx(-20 * np.log10(0.1), abs=0.01)
    assert regulator.psr_db(FREQUENCY, np.full(FREQUENCY.size, 0.01)) == pytest.approx(40)
    with pytest.raises(MeasureError):
        regulator.psr_db(FREQUENCY[FREQUENCY < 50e6], magnitude[FREQUENCY < 50e6])
    with pytest.raises(SimulationError):
        regulator.psr_db(FREQUENCY, np.zeros(FREQUENCY.size))


# PUMP
def test_tone_amplitude_among_others():
    time = np.arange(0, 60e-9 + 2.5e-12, 5e-12)
    values = 0.35 + 5e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3) + 2e-3 * np.sin(2 * np.pi * 300e6 * time)
    assert pump.tone(time, values, 100e6, 40e-9, 60e-9) == pytest.approx(5e-3, rel=1e-3)
    assert pump.tone(time, values, 300e6, 40e-9, 60e-9) == pytest.approx(2e-3, rel=1e-3)


def test_tone_refuses_partial_periods_or_garbled_signal():
    time = np.arange(0, 60e-9 + 2.5e-12, 5e-12)
    values = np.sin(2 * np.pi * 100e6 * time)
    with pytest.raises(SimulationError):
        pump.tone(time, values, 100e6, 40e-9, 55e-9)
    with pytest.raises(SimulationError):
        pump.tone(time, values, 100e6, 50e-9, 70e-9)
    values[100] = np.nan
    with pytest.raises(SimulationError):
        pump.tone(time, values, 100e6, 40e-9, 60e-9)


def pump_record(width, count=5):
    time = grid(count * pump.PERIOD, 2e-12)
    rises = np.arange(count) * pump.PERIOD + 1e-9
    return {"time": time, "v(up)": pulses(time, rises, width, high=0.7)}


def test_pulse_width_high_pulses():
    data = pump_record(30e-12)
    assert pump.pulse_width(data, "v(up)", 0.35, 0) == pytest.approx(50e-12, abs=1e-15)
    assert pump.pulse_width(data, "v(up)", 0.35, 6e-9) == pytest.approx(50e-12, abs=1e-15)
    inverted = {"time": data["time"], "v(up)": 0.7 - data["v(up)"]}
    assert pump.pulse_width(inverted, "v(up)", 0.35, 0) == pytest.approx(pump.PERIOD - 50e-12, abs=1e-15)


def test_pulse_width_refuses_too_few_pulses():
    data = pump_record(30e-12)
    with pytest.raises(SimulationError):
        pump.pulse_width(data, "v(up)", 0.35, 14e-9)
    with pytest.raises(SimulationError):
        pump.pulse_width(data, "v(dn)", 0.35, 0)


def test_window_keeps_the_span():
    data = {"time": np.linspace(0, 1e-9, 1001), "v(x)": np.arange(1001.0)}
    kept = pump.window(data, 0.1995e-9, 0.6005e-9)
    assert kept["v(x)"][0] == 200 and kept["v(x)"][-1] == 600
    with pytest.raises(SimulationError):
        pump.window(data, 0.2e-9, 0.25e-9)


def test_mismatch_pct_either_order():
    assert pump.mismatch_pct(10e-6, 11e-6) == pytest.approx(100 / 10.5)
    assert pump.mismatch_pct(11e-6, 10e-6) == pytest.approx(100 / 10.5)
    with pytest.raises(SimulationError):
        pump.mismatch_pct(-10e-6, 10e-6)
    with pytest.raises(SimulationError):
        pump.mismatch_pct(10e-6, float("nan"))


def test_static_offset_sign_and_size():
    assert pump.static_offset(0.1e-6, 20e-6) == pytest.approx(20e-12)
    assert pump.static_offset(-0.1e-6, 20e-6) == pytest.approx(-20e-12)
    with pytest.raises(SimulationError):
        pump.static_offset(0.1e-6, 0)


def test_detector_gain_and_sign():
    gain, right = pump.detector_gain(-5e-6, 5e-6, -1e-3, 1e-3)
    assert gain == pytest.approx(0.1)
    assert right
    gain, right = pump.detector_gain(5e-6, -5e-6, 1e-3, -1e-3)
    assert gain == pytest.approx(-0.1)
    assert not right
    assert not pump.detector_gain(-5e-6, 5e-6, 1e-3, -1e-3)[1]
    with pytest.raises(SimulationError):
        pump.detector_gain(-5e-6, float("nan"), -1e-3, 1e-3)


def test_with_rscale_rewrites_one_header_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    context = Context("tt", "tt", 0.7, 25, {"rscale": 1.0, "cscale": 1.0, "wires": 1.0}, tmp_path, header,
                      tmp_path / "cells.spice")
    scaled = pump.with_rscale(context, 0.8)
    assert ".param rscale=0.8\n" in scaled.header.read_text()
    assert ".param cscale=1.0\n" in scaled.header.read_text()
    assert header.read_text().count("rscale=1.0") == 1
    header.write_text(".param rscale=1.0 rscale=1.0\n")
    with pytest.raises(SimulationError):
        pump.with_rscale(context, 0.8)
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(SimulationError):
        pump.with_rscale(context, 1.2)


# EARLY END
def small_context(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    return Context("tt", "tt", 0.7, 25, {"rscale": 1.0, "cscale": 1.0, "wires": 1.0}, tmp_path, header, cells)


FLAG_BODY = """
Vflag FLAG 0 PWL(0 0 50n 0 51n 1)
Rload FLAG 0 1k
.tran 10p 200n
"""


def test_until_ends_the_run_where_the_vector_rises(tmp_path):
    run = small_context(tmp_path).simulate("flag", FLAG_BODY, vectors=("v(FLAG)",), stop=200e-9,
                                           until=("v(FLAG)", 0.5))
    assert 50e-9 < run.data["time"][-1] < 52e-9
    assert run.data["v(flag)"][-1] > 0.5


def test_until_without_the_rise_runs_to_the_stop(tmp_path):
    body = FLAG_BODY.replace("0 51n 1", "0 51n 0.3")
    run = small_context(tmp_path).simulate("flag", body, vectors=("v(FLAG)",), stop=200e-9, until=("v(FLAG)", 0.5))
    assert run.data["time"][-1] == pytest.approx(200e-9)


def test_a_run_that_ends_early_without_until_fails(tmp_path):
    context = small_context(tmp_path)
    body = FLAG_BODY.replace(".tran 10p 200n", ".tran 10p 100n")
    with pytest.raises(SimulationError):
        context.simulate("flag", body, vectors=("v(FLAG)",), stop=200e-9)
    with pytest.raises(SimulationError):
        context.simulate("flag", body.replace("0 51n 1", "0 51n 0.3"), vectors=("v(FLAG)",), stop=200e-9,
                         until=("v(FLAG)", 0.5))
