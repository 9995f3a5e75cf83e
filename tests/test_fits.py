import numpy as np
import pytest

from benches import fits, loop, pump, ring
from benches.measure import MeasureError
from benches.spice import Run, SimulationError


# RISING TIME
STEP_AT = 20e-9
TAU = 30e-9


def exponential(tau=TAU, start=STEP_AT, begin=0.34, move=2e-3, stop=600e-9, points=60001):
    """A first-order step of move volts from begin at start."""
    time = np.linspace(0, stop, points)
    return time, begin + move * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


def test_rising_time_of_a_first_order_step():
    time, wave = exponential()
    assert fits.rising_time(time, wave, STEP_AT, 0.342) == pytest.approx(TAU, rel=1e-4)
    # The bench's own final, the wave's last value, 19 time constants on.
    assert fits.rising_time(time, wave, STEP_AT, wave[-1]) == pytest.approx(TAU, rel=1e-4)
    time, wave = exponential(tau=2 * TAU)
    assert fits.rising_time(time, wave, STEP_AT, 0.342) == pytest.approx(2 * TAU, rel=1e-4)
    # Half the way takes tau ln 2.
    assert fits.rising_time(time, wave, STEP_AT, 0.342, share=0.5) == pytest.approx(2 * TAU * np.log(2), rel=1e-4)


def test_rising_time_is_positive_for_a_falling_wave():
    time, wave = exponential(move=-2e-3)
    assert fits.rising_time(time, wave, STEP_AT, 0.338) == pytest.approx(TAU, rel=1e-4)


def test_rising_time_from_a_start_between_samples_and_a_target_final():
    # A cold start on an uneven axis: zero until 10.5 ns, then towards 0.35 V; final is the operating point.
    time = np.concatenate([np.linspace(0, 10e-9, 11), np.linspace(10.2e-9, 1e-6, 20000)])
    wave = 0.35 * np.where(time > 10.5e-9, 1 - np.exp(-(time - 10.5e-9) / 100e-9), 0.0)
    assert fits.rising_time(time, wave, 10.5e-9, 0.35) == pytest.approx(100e-9, rel=1e-4)
    # 63% of the way to 0.6 V lies above the wave's end.
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave, 10.5e-9, 0.6)


def test_rising_time_from_the_wave_at_start_not_at_the_record_start():
    # A second step at 300 ns, 4 mV on from the first one's 2 mV.
    time, first = exponential()
    second = 4e-3 * np.where(time > 300e-9, 1 - np.exp(-(time - 300e-9) / TAU), 0.0)
    assert fits.rising_time(time, first + second, 300e-9, 0.346) == pytest.approx(TAU, rel=1e-3)


def test_rising_time_refuses_no_movement():
    time, wave = exponential()
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave, STEP_AT, wave[0])
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave, STEP_AT, np.nan)
    # A final on the other side of the start.
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave, STEP_AT, wave[0] - 2e-3)


def test_rising_time_refuses_a_garbled_record():
    time, wave = exponential()
    crossing = np.searchsorted(time, STEP_AT + TAU)
    garbled = wave.copy()
    garbled[crossing - 1] = np.nan
    with pytest.raises(SimulationError):
        fits.rising_time(time, garbled, STEP_AT, wave[-1])
    garbled = wave.copy()
    garbled[-100] = np.inf
    with pytest.raises(SimulationError):
        fits.rising_time(time, garbled, STEP_AT, wave[-1])
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave[:-1], STEP_AT, wave[-1])
    with pytest.raises(SimulationError):
        fits.rising_time(time[::-1], wave[::-1], STEP_AT, wave[-1])
    with pytest.raises(SimulationError):
        fits.rising_time([], [], STEP_AT, wave[-1])


def test_rising_time_refuses_a_start_outside_the_record():
    time, wave = exponential()
    with pytest.raises(SimulationError):
        fits.rising_time(time + 30e-9, wave, STEP_AT, wave[-1])
    with pytest.raises(SimulationError):
        fits.rising_time(time, wave, 700e-9, wave[-1])


# PUMP CURRENTS
SWEEP = np.arange(0.1, 0.65 + 0.0025, 0.005)      # the DC deck's VFINE sweep
VBIAS = 0.3459
UP_A, DOWN_A = 40.6e-6, 39.9e-6
TRIM_SHARES = {"00": 0.76, "01": 1.0, "10": 1.64, "11": 1.81}


def dc_run(amperes, vbias=VBIAS, direction="up"):
    """dc_current's sweep, current into VFINE and VBIAS for a pump of amperes at VBIAS with a 20 kohm output
    resistance. UP draws current out of VFINE."""
    current = amperes - (SWEEP - vbias) / 20e3
    return SWEEP, -current if direction == "up" else current, vbias


def trim_runs(shares=TRIM_SHARES):
    # Each trim's run reads its own VBIAS.
    return {code: dc_run(share * UP_A, VBIAS + 0.1e-3 * index)
            for index, (code, share) in enumerate(shares.items()) if code != "01"}


def test_pump_currents_known_pump():
    values = fits.pump_currents(dc_run(UP_A), dc_run(DOWN_A, direction="down"), trim_runs())
    assert values["pump_up_a"] == pytest.approx(UP_A, rel=1e-9)
    assert values["pump_down_a"] == pytest.approx(DOWN_A, rel=1e-9)
    for trim, code in enumerate(pump.TRIM_CODES):
        assert values[f"pump_trim{trim}_share"] == pytest.approx(TRIM_SHARES[code], rel=1e-9)


def test_pump_currents_refuse_a_wrong_sign():
    with pytest.raises(SimulationError):
        fits.pump_currents(dc_run(UP_A, direction="down"), dc_run(DOWN_A, direction="down"), trim_runs())
    with pytest.raises(SimulationError):
        fits.pump_currents(dc_run(UP_A), dc_run(DOWN_A), trim_runs())
    trims = trim_runs()
    trims["10"] = dc_run(1.64 * UP_A, direction="down")
    with pytest.raises(SimulationError):
        fits.pump_currents(dc_run(UP_A), dc_run(DOWN_A, direction="down"), trims)


def test_pump_currents_refuse_missing_or_garbled_runs():
    up, down = dc_run(UP_A), dc_run(DOWN_A, direction="down")
    trims = trim_runs()
    del trims["11"]
    with pytest.raises(SimulationError):
        fits.pump_currents(up, down, trims)
    trims = trim_runs()
    sweep, current, vbias = trims["00"]
    current = current.copy()
    current[np.searchsorted(sweep, vbias)] = np.nan
    trims["00"] = sweep, current, vbias
    with pytest.raises(MeasureError):
        fits.pump_currents(up, down, trims)
    with pytest.raises(MeasureError):
        fits.pump_currents(dc_run(UP_A, vbias=0.7), down, trim_runs())
    with pytest.raises(MeasureError):
        fits.pump_currents((SWEEP, up[1][:-1], VBIAS), down, trim_runs())


# RESET PULSE
RESET_EDGES = 1e-9 + 15e-12 + pump.PERIOD * np.arange(5)     # REF and DIV through their inverters
EDGE = 20e-12


def reset_record(up_width, down_width, stop=fits.RESET_STOP, vdd=0.7):
    """UP and DN pulses at every reference edge, of the given widths at mid-level; the first two cycles,
    outside the fit's window, carry a start-up pulse ten times as wide."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    data = {"time": time}
    for node, width in (("v(up)", up_width), ("v(dn)", down_width)):
        corners, levels = [-1.0], [0.0]
        for index, rise in enumerate(RESET_EDGES):
            wide = width * (10 if index < 2 else 1)
            corners += [rise, rise + EDGE, rise + wide, rise + wide + EDGE]
            levels += [0.0, vdd, vdd, 0.0]
        data[node] = np.interp(time, corners, levels)
    return data


def test_reset_pulse_is_the_mean_of_up_and_dn_in_the_last_cycles():
    assert fits.reset_pulse(reset_record(40e-12, 50e-12), 0.7) == pytest.approx(45e-12, abs=0.05e-12)
    assert fits.reset_pulse(reset_record(80e-12, 100e-12), 0.7) == pytest.approx(90e-12, abs=0.05e-12)
    # At 0.63 V the widths are read at half of 0.63 V.
    assert fits.reset_pulse(reset_record(40e-12, 50e-12, vdd=0.63), 0.63) == pytest.approx(45e-12, abs=0.05e-12)


def test_reset_pulse_refuses_missing_or_garbled_pulses():
    data = reset_record(40e-12, 50e-12)
    del data["v(dn)"]
    with pytest.raises(SimulationError):
        fits.reset_pulse(data, 0.7)
    data = reset_record(40e-12, 50e-12)
    data["v(up)"][-3000] = np.nan
    with pytest.raises(MeasureError):
        fits.reset_pulse(data, 0.7)
    # DN stuck high: no pulse to measure.
    data = reset_record(40e-12, 50e-12)
    data["v(dn)"][:] = 0.7
    with pytest.raises(SimulationError):
        fits.reset_pulse(data, 0.7)
    # A record that ends before the window.
    with pytest.raises(SimulationError):
        fits.reset_pulse(reset_record(40e-12, 50e-12, stop=8e-9), 0.7)


class PumpContext:
    vdd = 0.7

    def __init__(self, data):
        self.data, self.names = data, []

    def simulate(self, name, body, vectors=(), stop=None):
        self.names.append(name)
        return Run(name, {}, None, self.data)


def test_pump_fit_from_its_runs(monkeypatch):
    names = []

    def dc_current(context, trim, direction, name):
        names.append(name)
        return dc_run(TRIM_SHARES[trim] * (UP_A if direction == "up" else DOWN_A), direction=direction)

    monkeypatch.setattr(pump, "dc_current", dc_current)
    context = PumpContext(reset_record(40e-12, 50e-12))
    values = fits.pump_fit(context, 0.15e-12)
    assert values == {"pump_up_a": pytest.approx(UP_A), "pump_down_a": pytest.approx(DOWN_A),
                      "pump_trim0_share": pytest.approx(0.76), "pump_trim1_share": pytest.approx(1.0),
                      "pump_trim2_share": pytest.approx(1.64), "pump_trim3_share": pytest.approx(1.81),
                      "pfd_reset_s": pytest.approx(45e-12, abs=0.05e-12)}
    assert names == ["model_pump_up", "model_pump_down", "model_pump_trim00", "model_pump_trim10", "model_pump_trim11"]
    assert context.names == ["model_pfd_reset"]
    del context.data["v(up)"]
    with pytest.raises(SimulationError):
        fits.pump_fit(context, 0.15e-12)


# VFINE NETWORK
FREQUENCY = 10 ** np.arange(3, 10.0001, 1 / 20)     # the AC decks' 20 points a decade, 1 kHz to 10 GHz


def network(source, decap, rp, cr, frequency=FREQUENCY):
    """Impedances seen at VBIAS and at VFINE of a source resistance with its decoupling on VBIAS, Rp from
    VBIAS to VFINE and Cr on VFINE."""
    s = 2j * np.pi * frequency
    bias_ground = source / (1 + s * source * decap)
    fine_ground = 1 / (s * cr)
    return 1 / (1 / bias_ground + 1 / (rp + fine_ground)), 1 / (1 / fine_ground + 1 / (rp + bias_ground))


NETWORKS = [(221.5, 97.8e-12, 3750.0, 1.06e-12),     # about bench blocks' tt figures
            (221.5, 97.8e-12, 3750.0, 1.21e-12),     # with the ring's fine-tune gates
            (1e3, 20e-12, 20e3, 0.5e-12)]


@pytest.mark.parametrize("source, decap, rp, cr", NETWORKS)
def test_network_values_known_network(source, decap, rp, cr):
    values = fits.network_values(FREQUENCY, *network(source, decap, rp, cr))
    assert values["bias_source_ohm"] == pytest.approx(source, rel=1e-4)
    assert values["pump_rp_ohm"] == pytest.approx(rp, rel=1e-4)
    assert values["bias_decap_f"] == pytest.approx(decap, rel=0.002)
    assert values["pump_cr_f"] == pytest.approx(cr, rel=0.002)


def test_network_values_follow_each_element():
    base = fits.network_values(FREQUENCY, *network(221.5, 97.8e-12, 3750.0, 1.06e-12))
    for index, key in enumerate(("bias_source_ohm", "bias_decap_f", "pump_rp_ohm", "pump_cr_f")):
        doubled = [221.5, 97.8e-12, 3750.0, 1.06e-12]
        doubled[index] *= 2
        values = fits.network_values(FREQUENCY, *network(*doubled))
        assert values[key] / base[key] == pytest.approx(2, rel=0.005)


def test_network_values_refuse_swapped_impedances():
    bias, fine = network(221.5, 97.8e-12, 3750.0, 1.06e-12)
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY, fine, bias)


def test_network_values_refuse_a_network_that_does_not_roll_off():
    # No decoupling: VBIAS stays at its source resistance.
    bias, fine = network(221.5, 0.0, 3750.0, 1.06e-12)
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY, bias, fine)
    # A sweep that stops below the ripple pole of Rp with 1 pF.
    low = FREQUENCY[FREQUENCY < 30e6]
    with pytest.raises(SimulationError):
        fits.network_values(low, *network(221.5, 97.8e-12, 3750.0, 1.06e-12, low))


def test_network_values_refuse_garbled_input():
    bias, fine = network(221.5, 97.8e-12, 3750.0, 1.06e-12)
    garbled = fine.copy()
    garbled[50] = np.nan
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY, bias, garbled)
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY, bias, fine[:-1])
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY[::-1], bias[::-1], fine[::-1])
    with pytest.raises(SimulationError):
        fits.network_values([], [], [])
    # VFINE reading VBIAS's impedance: no Rp.
    with pytest.raises(SimulationError):
        fits.network_values(FREQUENCY, bias, bias)


class NetworkContext:
    def __init__(self, impedances):
        self.impedances, self.names = impedances, []

    def simulate(self, name, body, vectors=()):
        self.names.append(name)
        node = name.removeprefix("model_network_")
        frequency, values = self.impedances[node]
        data = {"frequency": frequency, f"real(v({node}))": np.real(values), f"imag(v({node}))": np.imag(values)}
        return Run(name, {}, None, data)


def test_network_fit_from_its_runs():
    bias, fine = network(221.5, 97.8e-12, 3750.0, 1.06e-12)
    context = NetworkContext({"vbias": (FREQUENCY, bias), "vfine": (FREQUENCY, fine)})
    values = fits.network_fit(context, 0.15e-12)
    assert values == {"bias_source_ohm": pytest.approx(221.5, rel=1e-4), "bias_decap_f": pytest.approx(97.8e-12, rel=0.002),
                      "pump_rp_ohm": pytest.approx(3750.0, rel=1e-4), "pump_cr_f": pytest.approx(1.06e-12, rel=0.002)}
    assert context.names == ["model_network_vbias", "model_network_vfine"]


def test_network_fit_refuses_runs_on_different_frequencies():
    bias, fine = network(221.5, 97.8e-12, 3750.0, 1.06e-12)
    context = NetworkContext({"vbias": (FREQUENCY, bias), "vfine": (FREQUENCY * 1.01, fine)})
    with pytest.raises(SimulationError):
        fits.network_fit(context, 0.15e-12)


@pytest.mark.parametrize("node, vector", [("vbias", "frequency"), ("vbias", "real(v(vbias))"), ("vfine", "imag(v(vfine))")])
def test_network_fit_refuses_a_missing_vector(node, vector):
    bias, fine = network(221.5, 97.8e-12, 3750.0, 1.06e-12)

    class Missing(NetworkContext):
        def simulate(self, name, body, vectors=()):
            run = super().simulate(name, body, vectors)
            if name.endswith(node):
                del run.data[vector]
            return run

    with pytest.raises(SimulationError):
        fits.network_fit(Missing({"vbias": (FREQUENCY, bias), "vfine": (FREQUENCY, fine)}), 0.15e-12)


# OSCILLATOR FIT
PRESET_VREG, PRESET_VBIAS = 0.5117, 0.3459
KREG, KF, SIEMENS = 7.8e9, 4.26e9, 21e-3


def linear_ring(vreg, vfine):
    """GHz and A of a ring straight in VREG and VFINE: 4 GHz and 2.5 mA at the preset, raising VFINE lowers
    the frequency. The current's small VFINE term is not part of the fit."""
    ghz = 4.0 + KREG / 1e9 * (vreg - PRESET_VREG) - KF / 1e9 * (vfine - PRESET_VBIAS)
    return ghz, 2.5e-3 + SIEMENS * (vreg - PRESET_VREG) + 1e-4 * (vfine - PRESET_VBIAS)


def test_oscillator_lines_known_ring():
    runs = [linear_ring(*point) for point in loop.oscillator_points(PRESET_VREG, PRESET_VBIAS)]
    fit = loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, runs)
    assert fit == {"vreg": PRESET_VREG, "vfine": PRESET_VBIAS, "hz": pytest.approx(4e9), "amperes": pytest.approx(2.5e-3),
                   "kreg": pytest.approx(KREG), "kf": pytest.approx(KF), "siemens": pytest.approx(SIEMENS)}


def test_oscillator_points_straddle_the_preset():
    points = np.array(loop.oscillator_points(PRESET_VREG, PRESET_VBIAS))
    assert points[0] == pytest.approx([PRESET_VREG, PRESET_VBIAS])
    assert points[1:3, 0] == pytest.approx([PRESET_VREG - 0.01, PRESET_VREG + 0.01])
    assert points[3:, 1] == pytest.approx([PRESET_VBIAS - 0.1, PRESET_VBIAS + 0.1])
    assert points[1:3, 1] == pytest.approx([PRESET_VBIAS] * 2) and points[3:, 0] == pytest.approx([PRESET_VREG] * 2)


def test_fit_oscillator_from_its_runs(monkeypatch):
    calls = []

    def frequency(context, band, vreg, vfine, name):
        calls.append((band, name))
        return linear_ring(vreg, vfine)

    monkeypatch.setattr(ring, "frequency", frequency)
    fit = loop.fit_oscillator(None, 4, PRESET_VREG, PRESET_VBIAS)
    assert fit["kreg"] == pytest.approx(KREG) and fit["kf"] == pytest.approx(KF)
    assert fit["siemens"] == pytest.approx(SIEMENS) and fit["hz"] == pytest.approx(4e9)
    assert calls == [(4, f"fit{index}") for index in range(5)]


def test_oscillator_lines_refuse_a_ring_of_the_wrong_sign():
    points = loop.oscillator_points(PRESET_VREG, PRESET_VBIAS)
    # Frequency rising with VFINE.
    runs = [linear_ring(vreg, 2 * PRESET_VBIAS - vfine) for vreg, vfine in points]
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, runs)
    # Frequency falling with VREG.
    runs = [linear_ring(2 * PRESET_VREG - vreg, vfine) for vreg, vfine in points]
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, runs)
    # ngspice's sign of the supply current.
    runs = [(ghz, -amperes) for ghz, amperes in (linear_ring(*point) for point in points)]
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, runs)


def test_oscillator_lines_refuse_missing_or_garbled_runs():
    runs = [linear_ring(*point) for point in loop.oscillator_points(PRESET_VREG, PRESET_VBIAS)]
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, runs[:4])
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, [ghz for ghz, _ in runs])
    garbled = list(runs)
    garbled[2] = (np.nan, garbled[2][1])
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, garbled)
    garbled = list(runs)
    garbled[0] = (0.0, garbled[0][1])
    with pytest.raises(SimulationError):
        loop.oscillator_lines(PRESET_VREG, PRESET_VBIAS, garbled)
