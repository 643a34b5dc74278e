# ----------------------------------------------------------------------
# test_measure.py   known answers for the bench measures
# ----------------------------------------------------------------------
import math

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_columns(path, scale, *vectors):
    """A file in the form that ngspice's wrdata writes."""
    rows = [" ".join(f"{scale[i]:.12e} {vector[i]:.12e}" for vector in vectors) for i in range(len(scale))]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------

def test_reader_round_trip(tmp_path):
    x = numpy.linspace(0, 1, 5)
    path = write_columns(tmp_path / "a.dat", x, 2 * x, -x)
    scale, first, second = measure.read_wrdata(path, 2)
    assert numpy.allclose(first, 2 * x) and numpy.allclose(second, -x)


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 3 4\n1 2 x 4\n", "1 2 3 4\n1 nan 1 4\n", "1 2 1 4\n2 2 3 4\n", "1 2 1\n2 3 2\n"])
def test_reader_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2)


def test_reader_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", 1)


# ----------------------------------------------------------------------
# End-point INL
# ----------------------------------------------------------------------

def bump(x, centre, height, width=0.1):
    return height * numpy.clip(1 - numpy.abs(x - centre) / width, 0, None)


@pytest.mark.parametrize("height", [2e-3, -2e-3])
@pytest.mark.parametrize("reverse", [False, True])
def test_inl_finds_bump_either_sign_and_direction(height, reverse):
    x = numpy.arange(0.1, 1.7 + 1e-9, 0.005)
    y = 0.98 * x + 0.013 + bump(x, 0.9, height)
    if reverse:
        x, y = x[::-1], y[::-1]
    value, where = measure.endpoint_inl(x, y, 0.1, 1.7)
    assert value == pytest.approx(2e-3, rel=0.01)
    assert where == pytest.approx(0.9, abs=0.006)


def test_inl_picks_larger_of_two_bumps_in_both_orders():
    x = numpy.arange(0.1, 1.7 + 1e-9, 0.005)
    for first, second in ((1e-3, -3e-3), (-3e-3, 1e-3)):
        y = x + bump(x, 0.5, first) + bump(x, 1.3, second)
        value, where = measure.endpoint_inl(x, y, 0.1, 1.7)
        assert value == pytest.approx(3e-3, rel=0.01)
        assert where == pytest.approx(1.3 if second == -3e-3 else 0.5, abs=0.006)


def test_inl_ignores_gain_and_offset():
    x = numpy.arange(0.0, 1.8, 0.01)
    value, _ = measure.endpoint_inl(x, 0.9 * x - 0.05, 0.1, 1.7)
    assert value < 1e-12


def test_inl_refuses_short_sweep():
    x = numpy.arange(0.2, 1.7, 0.005)
    with pytest.raises(MeasureError):
        measure.endpoint_inl(x, x, 0.1, 1.7)


# ----------------------------------------------------------------------
# Coherent THD
# ----------------------------------------------------------------------

def sine_record(second, third, periods=5, frequency=1e4, jitter=True):
    count = 4000 * periods
    t = numpy.linspace(0, periods / frequency, count + 1)
    if jitter:
        t[1:-1] += numpy.random.default_rng(7).uniform(-0.3, 0.3, count - 1) * (t[1] - t[0])
    phase = 2 * math.pi * frequency * t
    v = 0.9 + 0.7 * numpy.sin(phase) + second * numpy.sin(2 * phase + 0.3) + third * numpy.sin(3 * phase + 1.1)
    return t, v


def test_thd_known_harmonics():
    t, v = sine_record(0.7e-3, 0.35e-3)
    value, amplitude = measure.thd_coherent(t, v, 1e4, 4)
    expected = 20 * math.log10(math.hypot(0.7e-3, 0.35e-3) / 0.7)
    assert value == pytest.approx(expected, abs=0.1)
    assert amplitude == pytest.approx(0.7, rel=1e-3)


def test_thd_factor_of_two_moves_six_db():
    low = measure.thd_coherent(*sine_record(1e-3, 0), 1e4, 4)[0]
    high = measure.thd_coherent(*sine_record(2e-3, 0), 1e4, 4)[0]
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_thd_refuses_short_or_coarse_records():
    t, v = sine_record(1e-3, 0, periods=3)
    with pytest.raises(MeasureError):
        measure.thd_coherent(t, v, 1e4, 4)
    t, v = sine_record(1e-3, 0, periods=5)
    with pytest.raises(MeasureError):
        measure.thd_coherent(t[::200], v[::200], 1e4, 4)


# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

def step_record(rising, start=1e-6, tau=100e-9, size=1.0):
    t = numpy.linspace(0, 5e-6, 50001)
    sign = 1 if rising else -1
    v = 0.4 + sign * size * (1 - numpy.exp(-numpy.clip(t - start, 0, None) / tau))
    return t, v, 0.4 + sign * size


@pytest.mark.parametrize("rising", [True, False])
def test_settling_known_exponential(rising):
    t, v, final = step_record(rising)
    value = measure.settling_time(t, v, 1e-6, 1e-3, final)
    assert value == pytest.approx(100e-9 * math.log(1000), rel=0.01)


def test_settling_counts_from_start():
    t, v, final = step_record(True, start=2e-6)
    assert measure.settling_time(t, v, 1e-6, 1e-3, final) == pytest.approx(1e-6 + 100e-9 * math.log(1000), rel=0.01)


def test_settling_refuses_unsettled_and_absent_steps():
    t, v, final = step_record(True, tau=2e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 1e-6, 1e-3, final)
    with pytest.raises(MeasureError):
        measure.settling_time(t, numpy.full_like(t, 0.4), 1e-6, 1e-3, 0.4)


def test_settle_command_picks_slower_step_in_both_orders(tmp_path, capsys):
    t = numpy.linspace(0, 20e-6, 200001)
    for first, second in ((100e-9, 200e-9), (200e-9, 100e-9)):
        up = 1 - numpy.exp(-numpy.clip(t - 1e-6, 0, None) / first)
        down = -(1 - numpy.exp(-numpy.clip(t - 11e-6, 0, None) / second))
        path = write_columns(tmp_path / "s.dat", t, 0.4 + up + down)
        assert measure.main(["settle", str(path), "--start", "1e-6", "--until", "10e-6", "--start", "11e-6",
                             "--until", "20e-6", "--tolerance", "1e-3"]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(lines["settle_us"]) == pytest.approx(0.2 * math.log(1000), rel=0.01)


# ----------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------

def two_pole(frequency, gain=1000, first=1e3, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole():
    f = numpy.logspace(1, 8, 701)
    value, crossover = measure.phase_margin(f, two_pole(f))
    assert crossover == pytest.approx(786.1e3, rel=0.01)
    assert value == pytest.approx(180 - math.degrees(math.atan(786.1) + math.atan(0.7861)), abs=0.3)


def test_phase_margin_refuses_swapped_sign_and_no_crossing():
    f = numpy.logspace(1, 8, 701)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -two_pole(f))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, two_pole(f, gain=1e3, first=1e12, second=1e12))


def test_worst_in_both_orders():
    assert measure.worst([55.0, 61.0], larger_is_worse=False) == (55.0, 0)
    assert measure.worst([61.0, 55.0], larger_is_worse=False) == (55.0, 1)
    assert measure.worst([1.0, 3.0]) == (3.0, 1)
    assert measure.worst([3.0, 1.0]) == (3.0, 0)
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


def test_tian_probe_on_known_loop(tmp_path, capsys):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/tian_loop.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:]
    assert measure.main(["pm", str(tmp_path / "tian_loop.dat")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["phase_margin_deg"]) == pytest.approx(51.9, abs=0.3)


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "g.dat"
    path.write_text("1 2\nnot numbers\n")
    assert measure.main(["inl", str(path), "--low", "0.1", "--high", "1.7"]) == 1
    assert "inl_mv" not in capsys.readouterr().out
