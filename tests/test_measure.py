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


@pytest.mark.parametrize("reverse", [False, True])
def test_inl_curve_keeps_sign_and_order(reverse):
    x = numpy.arange(0.0, 1.8 + 1e-9, 0.005)
    y = 0.98 * x + 0.013 + bump(x, 0.5, 2e-3) + bump(x, 1.3, -1e-3)
    if reverse:
        x, y = x[::-1], y[::-1]
    levels, error = measure.inl_curve(x, y, 0.1, 1.7)
    assert numpy.all(numpy.diff(levels) > 0)
    assert levels[0] == pytest.approx(0.1) and levels[-1] == pytest.approx(1.7)
    assert error[numpy.argmin(numpy.abs(levels - 0.5))] == pytest.approx(2e-3, rel=0.01)
    assert error[numpy.argmin(numpy.abs(levels - 1.3))] == pytest.approx(-1e-3, rel=0.01)
    assert measure.endpoint_inl(x, y, 0.1, 1.7)[0] == pytest.approx(numpy.max(numpy.abs(error)))


def test_inl_curve_refuses_garbled_sweep():
    x = numpy.arange(0.0, 1.8, 0.01)
    with pytest.raises(MeasureError):
        measure.inl_curve(x, x[:-1], 0.1, 1.7)
    with pytest.raises(MeasureError):
        measure.inl_curve(x, numpy.where(x > 1, numpy.nan, x), 0.1, 1.7)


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


def test_spectrum_places_harmonics_in_dbc():
    t, v = sine_record(7e-3, 0.7e-3)
    frequencies, spectrum = measure.coherent_spectrum(t, v, 1e4, 4)
    assert frequencies[4] == pytest.approx(1e4) and frequencies[8] == pytest.approx(2e4)
    assert spectrum[4] == pytest.approx(0.7, rel=1e-3)
    assert spectrum[0] == pytest.approx(0.9, rel=1e-3)
    second, third = measure.harmonic_levels(spectrum, 4, 3)
    assert second == pytest.approx(-40.0, abs=0.05)
    assert third == pytest.approx(-60.0, abs=0.05)


def test_thd_refuses_short_or_coarse_records():
    t, v = sine_record(1e-3, 0, periods=3)
    with pytest.raises(MeasureError):
        measure.thd_coherent(t, v, 1e4, 4)
    t, v = sine_record(1e-3, 0, periods=5)
    with pytest.raises(MeasureError):
        measure.thd_coherent(t[::200], v[::200], 1e4, 4)


def test_spectrum_places_harmonics_in_dbc():
    t, v = sine_record(0.7e-3, 0.07e-3)
    bins, dbc = measure.spectrum_dbc(t, v, 1e4, 4)
    assert bins[0] == pytest.approx(2.5e3) and bins[-1] == pytest.approx(110e3)
    level = dict(zip(numpy.round(bins).astype(int), dbc))
    assert level[10000] == pytest.approx(0, abs=1e-9)
    assert level[20000] == pytest.approx(-60, abs=0.1)
    assert level[30000] == pytest.approx(-80, abs=0.1)
    assert level[25000] < -100


def test_spectrum_leaves_out_dc_with_more_points():
    t, v = sine_record(0.7e-3, 0.07e-3)
    bins, dbc = measure.spectrum_dbc(t, v + 0.9e-3, 1e4, 4, points=8192)
    assert bins[0] == pytest.approx(2.5e3)
    assert numpy.max(dbc) == pytest.approx(0, abs=1e-9)
    assert dict(zip(numpy.round(bins).astype(int), dbc))[20000] == pytest.approx(-60, abs=0.1)


def test_spectrum_command_writes_csv(tmp_path):
    t, v = sine_record(0.7e-3, 0)
    data = write_columns(tmp_path / "d.dat", t, v)
    out = tmp_path / "spectrum.csv"
    assert measure.main(["spectrum", str(data), "--frequency", "1e4", "--periods", "4", "-o", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "frequency_hz,level_dbc"
    rows = [tuple(float(word) for word in line.split(",")) for line in lines[1:]]
    assert max(rows, key=lambda row: row[1])[0] == pytest.approx(1e4)
    assert dict(rows)[2e4] == pytest.approx(-60, abs=0.1)


def test_spectrum_refuses_short_record_and_missing_file(tmp_path):
    t, v = sine_record(1e-3, 0, periods=3)
    with pytest.raises(MeasureError):
        measure.spectrum_dbc(t, v, 1e4, 4)
    assert measure.main(["spectrum", str(tmp_path / "none.dat"), "--frequency", "1e4", "--periods", "4",
                         "-o", str(tmp_path / "s.csv")]) == 1
    assert not (tmp_path / "s.csv").exists()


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


def two_steps(path, first=1.0, second=-1.0):
    """A record of the settling bench's shape: a step at 1 us and one at 11 us, 100 ns each."""
    t = numpy.linspace(0, 20e-6, 200001)
    up = first * (1 - numpy.exp(-numpy.clip(t - 1e-6, 0, None) / 100e-9))
    down = second * (1 - numpy.exp(-numpy.clip(t - 11e-6, 0, None) / 100e-9))
    return write_columns(path, t, 0.4 + up + down)


def settle_with_steps(path, *steps):
    words = ["settle", str(path), "--start", "1e-6", "--until", "10e-6", "--start", "11e-6", "--until", "20e-6",
             "--tolerance", "1e-3"]
    for step in steps:
        words += ["--step", str(step)]
    return measure.main(words)


def test_settle_command_passes_known_steps(tmp_path, capsys):
    path = two_steps(tmp_path / "s.dat")
    assert settle_with_steps(path, 1, -1) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["step_1_v"]) == pytest.approx(1, abs=1e-3)
    assert float(lines["step_2_v"]) == pytest.approx(-1, abs=1e-3)
    assert float(lines["settle_us"]) == pytest.approx(0.1 * math.log(1000), rel=0.01)


def test_settle_command_refuses_missing_step(tmp_path, capsys):
    path = two_steps(tmp_path / "s.dat", second=0.0)
    assert settle_with_steps(path, 1, -1) == 1
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out and "the step at 1.1e-05 s" in captured.err


@pytest.mark.parametrize("size", [0.5, 2.0])
def test_settle_command_refuses_wrong_size(tmp_path, capsys, size):
    path = two_steps(tmp_path / "s.dat", first=size, second=-size)
    assert settle_with_steps(path, 1, -1) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_settle_command_refuses_swapped_sign(tmp_path, capsys):
    path = two_steps(tmp_path / "s.dat")
    assert settle_with_steps(path, -1, 1) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_settle_command_needs_a_step_for_each_start(tmp_path, capsys):
    path = two_steps(tmp_path / "s.dat")
    assert settle_with_steps(path, 1) == 1
    assert "settle_us" not in capsys.readouterr().out


@pytest.mark.parametrize("rising", [True, False])
def test_check_step_gives_signed_size(rising):
    t, v, final = step_record(rising)
    assert measure.check_step(t, v, 1e-6, final, 1 if rising else -1, 0.1) == pytest.approx(1 if rising else -1)
    with pytest.raises(MeasureError):
        measure.check_step(t, v, 1e-6, final, -1 if rising else 1, 0.1)
    with pytest.raises(MeasureError):
        measure.check_step(t, v, 1e-6, final, 0, 0.1)


@pytest.mark.parametrize("rising", [True, False])
def test_settled_value_is_the_final_level(rising):
    t, v, final = step_record(rising)
    assert measure.settled_value(t, v, 1e-6, 5e-6, 1e-3) == pytest.approx(final, abs=1e-6)


def test_settled_value_refuses_moving_or_empty_window():
    t, v, _ = step_record(True, tau=2e-6)
    with pytest.raises(MeasureError):
        measure.settled_value(t, v, 1e-6, 5e-6, 1e-3)
    t, v, _ = step_record(True)
    with pytest.raises(MeasureError):
        measure.settled_value(t, v, 6e-6, 9e-6, 1e-3)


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


# ----------------------------------------------------------------------
# Command-line levels and case names
# ----------------------------------------------------------------------

def test_level_reads_volts_and_vdd_offsets():
    assert measure.level("0.1", None) == pytest.approx(0.1)
    assert measure.level("vdd-0.1", 1.62) == pytest.approx(1.52)
    assert measure.level("VDD - 0.25", 1.98) == pytest.approx(1.73)


@pytest.mark.parametrize("text, vdd", [("vdd-0.1", None), ("vdd-0.1", 0.0), ("vdd+0.1", 1.8), ("vdd-", 1.8), ("0.1v", 1.8), ("", 1.8), ("nan", 1.8), ("vdd-inf", 1.8)])
def test_level_refuses_garbled(text, vdd):
    with pytest.raises(MeasureError):
        measure.level(text, vdd)


def test_inl_command_takes_top_from_vdd(tmp_path, capsys):
    x = numpy.arange(0.1, 1.52 + 1e-9, 0.005)
    y = 0.999 * x + 0.002 + bump(x, 0.5, 1.5e-3)
    path = write_columns(tmp_path / "l.dat", x, x, y)
    assert measure.main(["inl", str(path), "--low", "0.1", "--high", "vdd-0.1", "--vdd", "1.62"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["inl_mv"]) == pytest.approx(1.5 * 0.999, rel=0.01)
    assert float(lines["inl_at_v"]) == pytest.approx(0.5, abs=0.006)


def test_inl_command_refuses_sweep_short_of_vdd(tmp_path, capsys):
    x = numpy.arange(0.1, 1.52 + 1e-9, 0.005)
    path = write_columns(tmp_path / "l.dat", x, x, x)
    assert measure.main(["inl", str(path), "--low", "0.1", "--high", "vdd-0.1", "--vdd", "1.98"]) == 1
    assert measure.main(["inl", str(path), "--low", "0.1", "--high", "vdd-0.1"]) == 1
    assert "inl_mv" not in capsys.readouterr().out


def tian_runs(loop, output=100.0, input=1e6):
    """Probe voltage and current of both runs on an amplifier of output and input impedance whose return ratio is loop."""
    gain = numpy.asarray(loop, complex) * (input + output) / input
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        inner = (current - voltage / output) / ((1 + gain) / output + 1 / input)
        runs += [inner + voltage, inner / input]
    return runs


def tian_file(path, frequency, loop):
    columns = []
    for vector in tian_runs(loop):
        columns += [vector.real, vector.imag]
    return write_columns(path, frequency, *columns)


def test_tian_return_ratio_of_loaded_amplifier():
    f = numpy.logspace(1, 8, 71)
    loop = two_pole(f)
    assert numpy.allclose(measure.tian_return_ratio(*tian_runs(loop)), loop, rtol=1e-9)
    assert not numpy.allclose(measure.tian_return_ratio(*tian_runs(loop)[2:], *tian_runs(loop)[:2]), loop, rtol=0.1)


def test_pm_command_names_cases_and_picks_least_in_both_orders(tmp_path, capsys):
    f = numpy.logspace(-2, 9, 441)
    wide = tian_file(tmp_path / "r10k_low.dat", f, two_pole(f, second=10e6))
    narrow = tian_file(tmp_path / "r100k_high.dat", f, two_pole(f, second=1e6))
    expected_narrow = measure.phase_margin(f, two_pole(f, second=1e6))[0]
    for files, worst_case in (((wide, narrow), 2), ((narrow, wide), 1)):
        assert measure.main(["pm", *map(str, files)]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(lines["phase_margin_deg"]) == pytest.approx(expected_narrow, abs=1e-3)
        assert float(lines["r100k_high_pm_deg"]) == pytest.approx(expected_narrow, abs=1e-3)
        assert float(lines["r10k_low_pm_deg"]) > expected_narrow + 20
        assert int(lines["worst_case"]) == worst_case


def test_pm_command_fails_on_missing_or_swapped_case(tmp_path, capsys):
    f = numpy.logspace(-2, 9, 441)
    good = tian_file(tmp_path / "good.dat", f, two_pole(f))
    swapped = tian_file(tmp_path / "swapped.dat", f, -two_pole(f))
    assert measure.main(["pm", str(good), str(tmp_path / "absent.dat")]) == 1
    assert measure.main(["pm", str(good), str(swapped)]) == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_case_label_falls_back_to_number():
    assert measure.case_label("/run/r10k_handover.dat", 3) == "r10k_handover"
    assert measure.case_label("/run/10k-handover.dat", 3) == "case_3"
