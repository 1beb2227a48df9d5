import math

import numpy as np
import pytest

from measure import waves


def sine(amplitude, frequency, periods, points=4000, offset=0.0):
    t = np.linspace(0.0, periods / frequency, periods * points + 1)
    return t, offset + amplitude * np.sin(2 * math.pi * frequency * t)


def test_rms_of_sine():
    t, y = sine(100e-9, 100e3, 3)
    assert waves.rms(t, y, 0.0, 3 / 100e3) == pytest.approx(100e-9 / math.sqrt(2), rel=1e-5)


def test_rms_tells_amplitude_apart():
    t, y = sine(200e-9, 100e3, 2)
    assert waves.rms(t, y, 0.0, 2e-5) != pytest.approx(100e-9 / math.sqrt(2), rel=0.1)


def test_mean_of_offset_sine():
    t, y = sine(50e-9, 1e6, 4, offset=70e-9)
    assert waves.mean(t, y, 0.0, 4e-6) == pytest.approx(70e-9, rel=1e-5)


def test_mean_window_is_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    assert waves.mean(t, y, 0.5, 2.5) == pytest.approx(1.5)


def test_ripple_of_known_wave():
    t, y = sine(5e-9, 50e3, 2, offset=100e-9)
    assert waves.ripple_pct(t, y, 0.0, 4e-5) == pytest.approx(5.0, rel=1e-3)


def test_ripple_needs_positive_mean():
    t, y = sine(5e-9, 50e3, 2, offset=-100e-9)
    with pytest.raises(waves.MeasureError):
        waves.ripple_pct(t, y, 0.0, 4e-5)


def test_error_sign_and_scale():
    assert waves.error_pct(100.0, 96.0) == pytest.approx(4.0)
    assert waves.error_pct(100.0, 104.0) == pytest.approx(4.0)
    assert waves.error_pct(50.0, 48.0) == pytest.approx(4.0)


def test_worst_keeps_sign_in_both_orders():
    assert waves.worst([1.0, -3.0, 2.0]) == -3.0
    assert waves.worst([2.0, -3.0, 1.0]) == -3.0
    assert waves.worst([3.5, -3.0]) == 3.5
    assert waves.worst([-3.0, 3.5]) == 3.5


def test_worst_rejects_empty_and_nan():
    with pytest.raises(waves.MeasureError):
        waves.worst([])
    with pytest.raises(waves.MeasureError):
        waves.worst([1.0, float("nan")])


def test_window_outside_waveform_fails():
    t, y = sine(1.0, 1.0, 1)
    with pytest.raises(waves.MeasureError):
        waves.mean(t, y, 0.0, 2.0)
    with pytest.raises(waves.MeasureError):
        waves.mean(t, y, 0.5, 0.5)


def test_settled_extrapolates_exponential():
    final, step = 100.0, 10.0
    means = [final - step * 0.5 ** k for k in range(3)]
    assert waves.settled(means) == pytest.approx(final)
    rising = [final + step * 0.5 ** k for k in range(3)]
    assert waves.settled(rising) == pytest.approx(final)


def test_settled_falls_back_when_not_converging():
    assert waves.settled([1.0, 1.0, 1.0]) == 1.0
    assert waves.settled([1.0, 2.0, 1.5]) == 1.5


def one_pole_pair(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 9, 2000)
    t = one_pole_pair(freq, 100.0, 1e4, 1e6)
    unity = freq[np.argmin(abs(abs(t) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e6))
    assert waves.phase_margin(freq, t) == pytest.approx(expected, abs=0.5)


def test_phase_margin_rejects_wrong_sign():
    freq = np.logspace(2, 9, 500)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(freq, -one_pole_pair(freq, 100.0, 1e4, 1e6))


def test_phase_margin_needs_crossing():
    freq = np.logspace(2, 4, 50)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(freq, one_pole_pair(freq, 100.0, 1e8, 1e9))


def test_read_table_checks_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    table = waves.read_table(path, ["a", "b"])
    assert list(table["b"]) == [2.0, 4.0]
    with pytest.raises(waves.MeasureError):
        waves.read_table(path, ["a"])


def test_read_table_rejects_garbage(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 x 2\n")
    with pytest.raises(waves.MeasureError):
        waves.read_table(path, ["a", "b"])
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "missing.txt", ["a"])
