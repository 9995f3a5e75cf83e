import numpy as np
import pytest
from scipy.special import jv

from benches import pump, spur
from benches.measure import MeasureError
from benches.spice import SimulationError

REFERENCE = 250e6
KF = 5e9                    # Hz/V
RIPPLE = 20e-6              # volts
VBIAS = 0.3404


def record(amplitude=RIPPLE, frequency=REFERENCE, cycles=3.5, second=0.0, drift=0.0, step=2e-12):
    """VFINE over cycles reference periods from 1 ns on: a tone of amplitude at frequency, one of second at
    twice it, and a level that settles by drift volts with a 20 ns time constant."""
    time = np.arange(0, 1e-9 + cycles / frequency + step / 2, step)
    values = (VBIAS + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
              + second * np.cos(4 * np.pi * frequency * time) + drift * (1 - np.exp(-time / 20e-9)))
    return time, values


def last_period(time, frequency=REFERENCE):
    return time[-1] - 1 / frequency


# RIPPLE TO SPUR
def test_spur_of_a_known_ripple_is_the_narrowband_fm_sideband():
    time, values = record(drift=0.2e-3)
    amplitude = pump.harmonics(time, values, REFERENCE, last_period(time))[0]
    assert amplitude == pytest.approx(RIPPLE, rel=0.02)

    # Sideband against carrier of FM by a tone: J1(beta)/J0(beta), beta the deviation over the tone.
    beta = KF * RIPPLE / REFERENCE
    textbook = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert spur.spur_dbc(KF, amplitude, REFERENCE) == pytest.approx(textbook, abs=0.1)
    assert spur.spur_dbc(KF, RIPPLE, REFERENCE) == pytest.approx(-73.98, abs=0.01)


def test_spur_of_the_second_harmonic_falls_with_its_frequency():
    time, values = record(second=10e-6)
    amplitudes = pump.harmonics(time, values, REFERENCE, last_period(time))
    assert amplitudes[:2] == pytest.approx([RIPPLE, 10e-6], rel=0.01)
    assert amplitudes[2] < 0.05e-6
    assert spur.spur_dbc(KF, amplitudes[1], REFERENCE, 2) == pytest.approx(
        20 * np.log10(KF * 10e-6 / (4 * REFERENCE)), abs=0.1)


def test_harmonics_read_the_period_they_are_given():
    time, values = record(frequency=187.5e6, amplitude=35e-6)
    assert pump.harmonics(time, values, 187.5e6, last_period(time, 187.5e6))[0] == pytest.approx(35e-6, rel=0.01)
    assert pump.harmonics(time, values, 187.5e6, last_period(time, 187.5e6) - 1e-9)[0] == pytest.approx(35e-6, rel=0.01)


def test_harmonics_refuse_a_missing_or_garbled_record():
    time, values = record()
    start = last_period(time)
    with pytest.raises(SimulationError):
        pump.harmonics([], [], REFERENCE, 0.0)
    with pytest.raises(SimulationError):
        pump.harmonics(time, values[:-1], REFERENCE, start)
    garbled = values.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(SimulationError):
        pump.harmonics(time, garbled, REFERENCE, start)
    with pytest.raises(SimulationError):
        pump.harmonics(time[::-1], values, REFERENCE, start)
    with pytest.raises(SimulationError):
        pump.harmonics(time, values, float("nan"), start)


def test_harmonics_refuse_a_window_shorter_than_a_reference_period():
    time, values = record(cycles=0.8)
    with pytest.raises(SimulationError):
        pump.harmonics(time, values, REFERENCE, 1e-9)
    time, values = record()
    with pytest.raises(SimulationError):
        pump.harmonics(time, values, REFERENCE, time[-1] - 0.5 / REFERENCE)
    sparse = np.linspace(0, 5e-9, 20)
    with pytest.raises(SimulationError):
        pump.harmonics(sparse, np.sin(2 * np.pi * REFERENCE * sparse), REFERENCE, 0.5e-9)


def test_spur_dbc_refuses_no_ripple_or_no_gain():
    for kf, amplitude, reference in ((KF, 0.0, REFERENCE), (KF, float("nan"), REFERENCE), (0.0, RIPPLE, REFERENCE),
                                     (-KF, RIPPLE, REFERENCE), (KF, RIPPLE, 0.0)):
        with pytest.raises(SimulationError):
            spur.spur_dbc(kf, amplitude, reference)


def test_settled_within_its_share():
    assert pump.settled(20e-6, 19.7e-6)
    assert pump.settled(19.7e-6, 20e-6)
    assert not pump.settled(20e-6, 18e-6)
    assert pump.settled(0.2e-6, 0.5e-6)
    with pytest.raises(SimulationError):
        pump.settled(float("nan"), 20e-6)


# WORST OF
def test_worst_picks_the_highest_spur_in_either_order():
    lines = [(-70.0, {"band": 5}), (-62.5, {"band": 6}), (-81.0, {"band": 7})]
    assert spur.worst(lines) == (-62.5, {"band": 6})
    assert spur.worst(lines[::-1]) == (-62.5, {"band": 6})


def test_worst_refuses_no_lines_or_a_garbled_one():
    with pytest.raises(SimulationError):
        spur.worst([])
    with pytest.raises(SimulationError):
        spur.worst([(-70.0, {}), (float("nan"), {})])


# SWEEP PLAN
def band_parameters(offset=0.3e-12):
    """Bands 4 to 7 of a made-up ring: each window spans 2.6 to 4.0 GHz times 1.25 per band, Kf 2 GHz/V times 1.5
    per band at mid-window. Bands 0 to 3 lie below 3 GHz."""
    parameters = {"sampler_offset_s": offset}
    for band in range(8):
        scale = 1.25 ** (band - 4)
        parameters |= {f"ring_band{band}_ghz0": 2.6 * scale, f"ring_band{band}_ghz1": 3.3 * scale,
                       f"ring_band{band}_ghz2": 4.0 * scale, f"ring_band{band}_kf_ghz_per_v": 2.0 * 1.5 ** (band - 4)}
    return parameters


def test_bands_and_kf_at_an_output_frequency():
    parameters = band_parameters()
    assert spur.bands_at(parameters, 3.0e9) == [3, 4]
    assert spur.bands_at(parameters, 4.5e9) == [5, 6]
    assert spur.band_kf(parameters, 4, 3.3e9) == pytest.approx(2e9)
    assert spur.band_kf(parameters, 5, 4.5e9) == pytest.approx(3e9 * 4.5 / (3.3 * 1.25))
    with pytest.raises(SimulationError):
        spur.bands_at(parameters, 20e9)


def test_runs_take_each_bands_trim_from_the_controllers_table():
    parameters = band_parameters()
    points = spur.runs(parameters, (187.5e6,))
    # 3.0 GHz lies in bands 3 (trim 2) and 4 (trim 1), at three offsets each.
    assert sorted({(code, round(offset * 1e12, 3)) for _, code, offset in points}) == [
        ("01", -1.7), ("01", 0.3), ("01", 2.3), ("10", -1.7), ("10", 0.3), ("10", 2.3)]


def ripples_for(parameters, references, amplitude):
    return {point: (np.array([amplitude(*point), 0.5e-6, 0.2e-6]), 2.0) for point in spur.runs(parameters, references)}


def test_spur_figures_report_the_worst_and_its_conditions():
    parameters = band_parameters()
    references = (187.5e6, 281.25e6)
    # The ripple grows with the offset's distance from -1 ps, and is largest at trim 2.
    ripples = ripples_for(parameters, references,
                          lambda reference, code, offset: (1 + abs(offset + 1e-12) * 1e12) * (3e-6 if code == "10" else 1e-6))
    values = spur.spur_figures(parameters, ripples, references)
    assert (values["spur_ref_mhz"], values["spur_band"], values["spur_trim"]) == (187.5, 3, 2)
    assert values["spur_offset_ps"] == pytest.approx(2.3)
    assert values["spur_harmonic"] == 1
    kf = spur.band_kf(parameters, 3, 3.0e9)
    assert values["spur_dbc"] == pytest.approx(spur.spur_dbc(kf, 4.3 * 3e-6, 187.5e6))
    assert values["spur_nominal_offset_dbc"] == pytest.approx(spur.spur_dbc(kf, 2.3 * 3e-6, 187.5e6))
    assert values["spur_runs"] == len(ripples) and values["spur_cpu_s"] == pytest.approx(2.0 * len(ripples))


def test_spur_figures_refuse_a_missing_run():
    parameters = band_parameters()
    ripples = ripples_for(parameters, (187.5e6,), lambda *point: 1e-6)
    del ripples[next(iter(ripples))]
    with pytest.raises(SimulationError):
        spur.spur_figures(parameters, ripples, (187.5e6,))


# PUMP MATCH AT EVERY TRIM
SWEEP = np.arange(0.1, 0.65 + 0.0025, 0.005)


def dc_run(amperes, slope, direction):
    """dc_current's record for a pump of amperes at VBIAS whose current moves by slope A/V with VFINE."""
    current = amperes + slope * (SWEEP - VBIAS)
    return SWEEP, -current if direction == "up" else current, VBIAS


def test_trim_mismatch_known_pump():
    # Down matches up at VBIAS at every trim, and trim 3's down current falls 20 uA/V faster.
    runs = {}
    for index, code in enumerate(pump.TRIM_CODES):
        runs[(code, "up")] = dc_run(30e-6 * (index + 1), 0.0, "up")
        runs[(code, "down")] = dc_run(30e-6 * (index + 1), -20e-6 if code == "11" else 0.0, "down")
    matches = pump.trim_mismatch(runs, VBIAS)
    assert matches["01"] == pytest.approx({"low": 0.0, "mid": 0.0, "high": 0.0}, abs=1e-9)
    assert matches["11"]["mid"] == pytest.approx(0.0, abs=1e-9)
    assert matches["11"]["high"] == pytest.approx(3e-6 / 118.5e-6 * 100)
    assert matches["11"]["low"] == pytest.approx(3e-6 / 121.5e-6 * 100)


def test_trim_mismatch_refuses_a_missing_or_wrong_run():
    runs = {(code, direction): dc_run(30e-6, 0.0, direction) for code in pump.TRIM_CODES for direction in ("up", "down")}
    short = dict(runs)
    del short[("10", "down")]
    with pytest.raises(SimulationError):
        pump.trim_mismatch(short, VBIAS)
    swapped = dict(runs)
    swapped[("00", "up")] = dc_run(30e-6, 0.0, "down")
    with pytest.raises(SimulationError):
        pump.trim_mismatch(swapped, VBIAS)
    garbled = dict(runs)
    sweep, current, vbias = runs[("10", "up")]
    garbled[("10", "up")] = sweep, np.where(np.abs(sweep - VBIAS - 0.15) < 0.005, np.nan, current), vbias
    with pytest.raises(MeasureError):
        pump.trim_mismatch(garbled, VBIAS)
