import math
from pathlib import Path

import numpy as np
import pytest

from arcrx import measure
from arcrx.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BAND = (1e6, 10e9)


def nrz(bits, period, rise, low, high, step=1e-12, lead=4):
    """An NRZ record with linear edges of rise (0 to 100 %), starting lead bits before the data at the low level."""
    levels = np.concatenate([[low] * lead, np.where(bits, high, low)])
    time = np.arange(0, len(levels) * period, step)
    index = np.minimum((time // period).astype(int), len(levels) - 1)
    previous = levels[np.maximum(index - 1, 0)]
    into = np.clip((time - index * period) / rise, 0, 1)
    return time, previous + (levels[index] - previous) * into, lead * period


# bandwidth and peaking

def one_pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def test_bandwidth_of_one_pole():
    frequency = np.geomspace(1e6, 100e9, 801)
    edge, peaking = measure.bandwidth(frequency, 730 * one_pole(frequency, 5e9))
    assert edge == pytest.approx(5e9, rel=0.01)
    assert peaking == pytest.approx(0, abs=0.01)


def test_bandwidth_catches_half_and_double():
    frequency = np.geomspace(1e6, 100e9, 801)
    assert measure.bandwidth(frequency, one_pole(frequency, 2.5e9))[0] == pytest.approx(2.5e9, rel=0.01)
    assert measure.bandwidth(frequency, one_pole(frequency, 10e9))[0] == pytest.approx(10e9, rel=0.01)


def test_peaking_of_second_order():
    frequency = np.geomspace(1e6, 100e9, 4001)
    natural, quality = 6e9, 1.0
    s = 1j * frequency / natural
    edge, peaking = measure.bandwidth(frequency, 1 / (s * s + s / quality + 1))
    expected = -10 * math.log10(1 / quality ** 2 - 1 / (4 * quality ** 4))
    assert peaking == pytest.approx(expected, abs=0.02)
    assert edge > natural


def test_bandwidth_needs_a_falling_response():
    frequency = np.geomspace(1e6, 1e9, 101)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, one_pole(frequency, 5e9))


def test_bandwidth_refuses_descending_frequency():
    frequency = np.geomspace(100e9, 1e6, 101)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, one_pole(frequency, 5e9))


# band-averaged noise

def test_flat_noise_averages_to_itself():
    frequency = np.geomspace(1e6, 20e9, 301)
    assert measure.band_noise(frequency, np.full(301, 20e-12)) == pytest.approx(20e-12, rel=1e-3)


def test_noise_averages_power_not_density():
    frequency = np.array([100e6, 2.55e9, 2.55e9 * 1.000001, 5e9])
    low_then_high = measure.band_noise(frequency, [10e-12, 10e-12, 30e-12, 30e-12])
    high_then_low = measure.band_noise(frequency, [30e-12, 30e-12, 10e-12, 10e-12])
    assert low_then_high == pytest.approx(math.sqrt(500) * 1e-12, rel=1e-3)
    assert high_then_low == pytest.approx(low_then_high, rel=1e-3)
    assert low_then_high != pytest.approx(20e-12, rel=0.05)


def test_noise_catches_a_factor_of_two():
    frequency = np.geomspace(1e7, 1e10, 201)
    density = 15e-12 * np.sqrt(1 + (frequency / 3e9) ** 2)
    once, twice = measure.band_noise(frequency, density), measure.band_noise(frequency, 2 * density)
    assert twice == pytest.approx(2 * once, rel=1e-6)
    band = np.geomspace(100e6, 5e9, 20001)
    exact = math.sqrt(np.trapezoid((15e-12) ** 2 * (1 + (band / 3e9) ** 2), band) / (5e9 - 100e6))
    assert once == pytest.approx(exact, rel=2e-3)


def test_noise_needs_the_whole_band():
    frequency = np.geomspace(1e9, 20e9, 101)
    with pytest.raises(MeasureError):
        measure.band_noise(frequency, np.full(101, 1e-12))


# compression

def tanh_channel(amplitudes, limit):
    """Fundamental amplitude of limit * tanh(x / limit) for a sine of each amplitude."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return [2 * abs(np.mean(limit * np.tanh(a * np.sin(phase) / limit) * np.sin(phase))) for a in amplitudes]


def test_compression_of_tanh():
    amplitudes = np.geomspace(0.05, 4, 8)
    found = measure.compression_point(amplitudes, tanh_channel(amplitudes, 1.0))
    dense = np.geomspace(0.01, 4, 4000)
    gain = np.array(tanh_channel(dense, 1.0)) / dense
    exact = dense[np.argmax(20 * np.log10(gain / gain[0]) < -1)]
    assert found == pytest.approx(exact, rel=0.08)


def test_compression_scales_with_limit():
    amplitudes = np.geomspace(0.05, 8, 8)
    one = measure.compression_point(amplitudes, tanh_channel(amplitudes, 1.0))
    two = measure.compression_point(amplitudes, tanh_channel(amplitudes, 2.0))
    assert two == pytest.approx(2 * one, rel=0.1)


def test_compression_needs_a_drop():
    amplitudes = np.geomspace(0.01, 0.1, 8)
    with pytest.raises(MeasureError):
        measure.compression_point(amplitudes, 3 * amplitudes)


def test_fundamental_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.3 + 0.05 * np.sin(2 * np.pi * 1e9 * time) + 0.01 * np.sin(2 * np.pi * 3e9 * time)
    assert measure.fundamental(time, value, 1e9, 4) == pytest.approx(0.05, rel=1e-3)


# eye and bit errors

PERIOD = 100e-12


def test_prbs7_has_its_period_and_balance():
    bits = measure.prbs7(254)
    assert bits.sum() == 128
    assert np.array_equal(bits[:127], bits[127:])
    assert len({tuple(np.roll(bits[:127], k)[:20]) for k in range(127)}) == 127


def test_clean_eye_is_open():
    bits = measure.prbs7(254)
    time, value, start = nrz(bits, PERIOD, 40e-12, -0.02, 0.02)
    opening, errors, swing = measure.eye(time, value, bits, PERIOD, start)
    assert errors == 0
    assert swing == pytest.approx(0.04, rel=1e-3)
    assert opening == pytest.approx(100, abs=0.5)


def test_eye_counts_an_inverted_signal():
    bits = measure.prbs7(254)
    time, value, start = nrz(bits, PERIOD, 40e-12, 0.02, -0.02)
    _, errors, _ = measure.eye(time, value, bits, PERIOD, start)
    assert errors > 100


def test_eye_closure_is_proportional():
    bits = measure.prbs7(254)
    time, value, start = nrz(bits, PERIOD, 40e-12, -0.02, 0.02)
    isi = 0.25 * np.interp(time - PERIOD, time, value, left=-0.02)
    opening, errors, _ = measure.eye(time, value + isi, bits, PERIOD, start)
    assert errors == 0
    assert opening == pytest.approx(75, abs=1.0)
    heavier = 0.5 * np.interp(time - PERIOD, time, value, left=-0.02)
    assert measure.eye(time, value + heavier, bits, PERIOD, start)[0] == pytest.approx(50, abs=1.0)
    closed = 1.0 * np.interp(time - PERIOD, time, value, left=-0.02)
    assert measure.eye(time, value + closed, bits, PERIOD, start)[0] == pytest.approx(0, abs=1.0)


def test_eye_finds_the_latency():
    bits = measure.prbs7(254)
    time, value, start = nrz(bits, PERIOD, 40e-12, -0.02, 0.02)
    delayed = np.interp(time - 3.5 * PERIOD, time, value, left=-0.02)
    opening, errors, _ = measure.eye(time, delayed, bits, PERIOD, start)
    assert errors == 0 and opening > 95


def test_eye_sees_an_offset_as_errors():
    bits = measure.prbs7(254)
    time, value, start = nrz(bits, PERIOD, 40e-12, -0.02, 0.02)
    assert measure.eye(time, value + 0.03, bits, PERIOD, start)[1] > 100


def test_eye_refuses_a_short_record():
    bits = measure.prbs7(20)
    time, value, start = nrz(bits, PERIOD, 40e-12, -0.02, 0.02)
    with pytest.raises(MeasureError):
        measure.eye(time, value, bits, PERIOD, start)


# phase margin

def test_integrator_has_90_degrees():
    frequency = np.geomspace(1e2, 1e9, 701)
    assert measure.phase_margin(frequency, 1e5 / (1j * frequency)) == pytest.approx(90, abs=0.5)


def test_positive_feedback_has_a_negative_margin():
    frequency = np.geomspace(1e2, 1e9, 701)
    assert measure.phase_margin(frequency, -1e5 / (1j * frequency)) == pytest.approx(-90, abs=0.5)
    assert measure.phase_margin(frequency, -1e3 / (1 + 1j * frequency / 1e2)) == pytest.approx(-90, abs=0.5)


def test_one_pole_loop_has_90_degrees():
    frequency = np.geomspace(1e2, 1e9, 701)
    assert measure.phase_margin(frequency, 1e3 / (1 + 1j * frequency / 1e2)) == pytest.approx(90, abs=0.5)


def test_second_pole_takes_its_share():
    frequency = np.geomspace(1e2, 1e9, 2001)
    crossing, pole = 1e5, 1e5
    loop = crossing / (1j * frequency) / (1 + 1j * frequency / pole)
    magnitude = np.abs(loop)
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    expected = 90 - math.degrees(math.atan(unity / pole))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    later = crossing / (1j * frequency) / (1 + 1j * frequency / (10 * pole))
    assert measure.phase_margin(frequency, later) > measure.phase_margin(frequency, loop) + 20


def test_phase_margin_needs_a_crossing():
    frequency = np.geomspace(1e2, 1e6, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 1e9 / (1j * frequency))


def test_latched_loop_fails():
    frequency = np.geomspace(1e2, 1e6, 101)
    assert measure.phase_margin(frequency, 1.6e-7 * np.ones(101)) == measure.NO_LOOP
    assert measure.phase_margin(frequency, 0.5 / (1j * frequency)) == measure.NO_LOOP


# settling

def settling_record(decay, offset=0.0):
    time = np.linspace(0, 100e-6, 10001)
    differential = offset + 0.3 * np.exp(-time / decay)
    ctrl = np.full_like(time, 0.6)
    current = 5e-3 * (1 - np.exp(-time / 1e-6))
    return time, differential, ctrl, current


def test_settling_of_an_exponential():
    time, differential, ctrl, current = settling_record(5e-6)
    found = measure.settling_time(time, differential, ctrl, current, 5e-3, (0.25, 0.9))
    assert found == pytest.approx(5e-6 * math.log(0.3 / 0.01), rel=0.01)
    slower = measure.settling_time(*settling_record(10e-6)[:4], 5e-3, (0.25, 0.9))
    assert slower == pytest.approx(2 * found, rel=0.01)


def test_latched_output_never_settles():
    time, differential, ctrl, current = settling_record(5e-6, offset=0.27)
    with pytest.raises(MeasureError):
        measure.settling_time(time, differential, ctrl, current, 5e-3, (0.25, 0.9))


def test_railed_ctrl_never_settles():
    time, differential, ctrl, current = settling_record(5e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, differential, np.full_like(time, 1.15), current, 5e-3, (0.25, 0.9))


def test_dead_bias_never_settles():
    time, differential, ctrl, current = settling_record(5e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, differential, ctrl, 0.2 * current, 5e-3, (0.25, 0.9))


# files

def test_reads_a_wrdata_file():
    frequency, real, imaginary = measure.read_table(CASES / "wrdata_complex.dat", 3)
    assert frequency[0] == 1e3 and real[1] == pytest.approx(999.605372) and imaginary[1] == pytest.approx(-19.8613356)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat", 3)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_garbled.dat", 3)


def test_truncated_file_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_truncated.dat", 3)


# worst ratio in a band

def test_flat_ratio_is_its_own_level_with_its_sign():
    frequency = np.geomspace(1e3, 60e9, 200)
    level, _ = measure.worst_ratio(frequency, np.full(200, 0.1 + 0j), BAND)
    assert level == pytest.approx(-20, abs=0.01)
    level, _ = measure.worst_ratio(frequency, np.full(200, 10 + 0j), BAND)
    assert level == pytest.approx(20, abs=0.01)


def test_worst_ratio_finds_a_resonance():
    frequency = np.geomspace(1e3, 60e9, 2001)
    s = 1j * frequency / 3e9
    level, at = measure.worst_ratio(frequency, 0.1 / (s * s + 0.05 * s + 1), BAND)
    assert level == pytest.approx(6.0, abs=0.1)
    assert at == pytest.approx(3e9, rel=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_ratio_stays_inside_the_band(rising):
    frequency = np.geomspace(1e3, 60e9, 401)
    ratio = 1e-3 * (frequency / 1e6 if rising else 1e6 / frequency)
    level, at = measure.worst_ratio(frequency, ratio, BAND)
    assert at == pytest.approx(10e9 if rising else 1e6, rel=1e-6)
    assert level == pytest.approx(20 if rising else -60, abs=0.05)
