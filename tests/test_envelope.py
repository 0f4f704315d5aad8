# Envelope known answers

import numpy as np
import pytest

from benchdata import BenchDataError
from envelope import CARRIER_HZ, envelope, rising_edge, window_mean

PERIOD = 1.0 / CARRIER_HZ


def carrier(time, amplitude):
    return amplitude * np.sin(2 * np.pi * CARRIER_HZ * time + 0.3)


def test_amplitude_of_a_carrier_with_offset_and_harmonic():
    time = np.arange(0, 5e-9, 2e-12)
    signal = 0.2 + carrier(time, 0.05) + 0.02 * np.sin(4 * np.pi * CARRIER_HZ * time)
    envelope_time, amplitude = envelope(time, signal)
    settled = amplitude[envelope_time > PERIOD]
    assert np.max(np.abs(settled / 0.05 - 1)) < 0.01


def test_uneven_time_steps():
    time = np.sort(np.concatenate((np.arange(0, 4e-9, 1.7e-12), [1.0001e-9, 2.5e-9 + 3e-13])))
    time = np.unique(time)
    envelope_time, amplitude = envelope(time, carrier(time, 1.0))
    assert abs(window_mean(envelope_time, amplitude, 1e-9, 4e-9) - 1.0) < 0.005


def test_step_never_leads_the_signal():
    time = np.arange(0, 4e-9, 1e-12)
    step = 2e-9
    signal = carrier(time, np.where(time < step, 0.01, 0.1))
    envelope_time, amplitude = envelope(time, signal)
    before = amplitude[envelope_time < step - 1e-12]
    after = amplitude[envelope_time > step + PERIOD + 2e-12]
    assert np.max(before) < 0.0102
    assert np.min(after) > 0.099


def test_rising_edge_time():
    time = np.linspace(0, 10e-9, 1001)
    enable = np.clip((time - 3e-9) / 50e-12, 0, 1) * 1.08
    assert rising_edge(time, enable) == pytest.approx(3.025e-9, abs=2e-12)


def test_enable_that_never_rises_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchDataError):
        rising_edge(time, np.zeros_like(time))


def test_enable_high_from_the_start_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchDataError):
        rising_edge(time, np.full_like(time, 1.2))


def test_too_short_a_transient_fails():
    time = np.arange(0, PERIOD, 1e-12)
    with pytest.raises(BenchDataError):
        envelope(time, carrier(time, 1.0))
