import numpy as np
import pytest

from benches import fits, pump, regulator, ring
from benches.measure import MeasureError
from benches.spice import SimulationError

STEP = 1e-12
PERIOD = 250e-12
RAMP = (ring.FINE_RAMP_AT, ring.FINE_RAMP_AT + ring.FINE_RAMP_TIME)
SLOPE = ring.FINE_RAMP / ring.FINE_RAMP_TIME


def ring_record(capacitance, stop=RAMP[1], start=RAMP[0]):
    """A ring wave, and a current into VFINE: a rest current, a large swing at the ring's period, and the
    capacitance's charging current while the ramp lasts."""
    time = np.arange(0, stop + STEP / 2, STEP)
    wave = 0.25 + 0.25 * np.sin(2 * np.pi * (time - 10e-12) / PERIOD)
    ramping = (time >= start) & (time <= stop)
    current = 2e-9 + 20e-6 * np.sin(2 * np.pi * time / PERIOD + 0.7) + np.where(ramping, capacitance * SLOPE, 0.0)
    return time, wave, current


# RING DECK
def test_every_ring_deck_loads_ckdiv_with_the_first_divider_stage():
    for body in (ring.deck_body(None, 4, 0.51, 0.35), ring.deck_body(None, 4, 0.51, 0.33, 6.5e-9, ramp=(3.5e-9, 6.5e-9, 0.04))):
        assert "Xdiv0 VDD 0 CKDIV DIVA DIVB tspc_div2" in body
        assert "INVx1" not in body


def test_ramp_deck_drives_vfine_straight():
    body = ring.deck_body(None, 4, 0.51, 0.33, 6.5e-9, ramp=(3.5e-9, 6.5e-9, 0.04))
    assert "Vfine VFINE 0 PWL(0 0.33 3.500000e-09 0.33 6.500000e-09 0.37)" in body
    assert "Rfine" not in body and "Cfine" not in body
    plain = ring.deck_body(None, 4, 0.51, 0.35)
    assert "Rfine VFINES VFINE" in plain and "Cfine VFINE 0" in plain


# VFINE LOAD
@pytest.mark.parametrize("capacitance", [5e-15, 10e-15])
def test_ramp_capacitance_known_answer(capacitance):
    time, wave, current = ring_record(capacitance)
    found = ring.ramp_capacitance(time, wave, 0.25, current, *RAMP, SLOPE)
    assert found == pytest.approx(capacitance, rel=0.02)


def test_ramp_capacitance_refuses_a_flipped_sign_or_no_slope():
    time, wave, current = ring_record(5e-15)
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, wave, 0.25, -current, *RAMP, SLOPE)
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, wave, 0.25, current, *RAMP, -SLOPE)
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, wave, 0.25, current, *RAMP, 0.0)


def test_ramp_capacitance_refuses_garbled_or_short_records():
    time, wave, current = ring_record(5e-15)
    broken = current.copy()
    broken[4000] = np.nan
    with pytest.raises(MeasureError):
        ring.ramp_capacitance(time, wave, 0.25, broken, *RAMP, SLOPE)
    with pytest.raises(MeasureError):
        ring.ramp_capacitance(time, wave, 0.25, current[:-1], *RAMP, SLOPE)
    # A ramp that holds too few periods, a record with none before the ramp, and a ring that does not run.
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, wave, 0.25, current, RAMP[0], RAMP[0] + 0.6e-9, SLOPE)
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, wave, 0.25, current, ring.SETTLE + 0.1e-9, RAMP[1], SLOPE)
    with pytest.raises(SimulationError):
        ring.ramp_capacitance(time, np.zeros(time.size), 0.25, current, *RAMP, SLOPE)


# RP
def test_slope_resistance_known_answer():
    current = np.linspace(-5e-6, 5e-6, 11)
    assert pump.slope_resistance(current, 0.02 + 3750 * current) == pytest.approx(3750, rel=1e-9)
    assert pump.slope_resistance(current, 0.02 + 11250 * current) == pytest.approx(11250, rel=1e-9)


def test_slope_resistance_refuses_a_flipped_sign_a_bend_or_garbled_input():
    current = np.linspace(-5e-6, 5e-6, 11)
    with pytest.raises(SimulationError):
        pump.slope_resistance(current, 0.02 - 3750 * current)
    with pytest.raises(SimulationError):
        pump.slope_resistance(current, 0.02 + 3750 * np.minimum(current, 2e-6))
    volts = 0.02 + 3750 * current
    volts[3] = np.nan
    with pytest.raises(SimulationError):
        pump.slope_resistance(current, volts)
    with pytest.raises(SimulationError):
        pump.slope_resistance(current[:2], volts[:2])
    with pytest.raises(SimulationError):
        pump.slope_resistance(np.zeros(11), 0.02 + 3750 * current)
    with pytest.raises(SimulationError):
        pump.slope_resistance(current, volts[:-1])


def test_pump_and_network_decks_carry_the_ring_load():
    assert "Cring VFINE 0 4.9e-15" in pump.tran_body(0.0, 17e-9, 0.7, 4.9e-15)
    assert "Cring VFINE 0 4.9e-15" in fits.network_body("VFINE", 4.9e-15)
    idle = pump.idle_body()
    assert "Vpump_en PUMP_EN_DRIVE 0 0" in idle and "xpump VDD 0 PUMP_EN " in idle and "Itest 0 VFINE" in idle


# RING LOADS ON VREG
def test_load_ohm_known_answer():
    assert regulator.load_ohm(0.56, 1.03e-3, 1.2) == pytest.approx(0.56 / 1.236e-3)
    assert regulator.load_ohm(0.51, 0.8e-3) == pytest.approx(637.5)


@pytest.mark.parametrize("vreg, current, share", [(0.5, 0.0, 1.0), (0.5, -1e-3, 1.0), (0.5, float("nan"), 1.0),
                                                  (0.0, 1e-3, 1.0), (0.5, 1e-3, 0.0)])
def test_load_ohm_refuses_garbled_input(vreg, current, share):
    with pytest.raises(SimulationError):
        regulator.load_ohm(vreg, current, share)


class FakeContext:
    def __init__(self, corner):
        self.corner = corner


@pytest.mark.parametrize("corner, top", [("tt", 0.54), ("ss", 0.625)])
def test_regulator_ring_loads_from_the_ring_runs(monkeypatch, corner, top):
    calls = []

    def fake_frequency(context, band, vreg, vfine, name):
        calls.append((band, vreg, vfine))
        return 4.0, {0: 0.5e-3, 7: 1.0e-3}[band]

    monkeypatch.setattr(ring, "frequency", fake_frequency)
    loads = regulator.ring_loads(FakeContext(corner))
    assert sorted(calls) == [(0, 0.43, ring.VFINE_NOMINAL), (7, top, ring.VFINE_NOMINAL)]
    assert loads["light"] == (pytest.approx(0.5e-3), pytest.approx(0.43 / 0.4e-3))
    assert loads["heavy"] == (pytest.approx(1.0e-3), pytest.approx(top / 1.2e-3))
