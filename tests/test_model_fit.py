# ----------------------------------------------------------------------
# test_model_fit.py   known answers for the model extraction
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wrdata(path, scale, *vectors):
    rows = [" ".join(f"{scale[i]:.12e} {vector[i]:.12e}" for vector in vectors) for i in range(len(scale))]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("level_v resistance_ohm\n0.1 1000\n0.3 2E+03\n")
    table = model_fit.read_table(path, 2)
    assert table.tolist() == [[0.1, 1000.0], [0.3, 2000.0]]


@pytest.mark.parametrize("text", ["", "level_v r\n", "level_v r\n0.1 x\n", "level_v r\n0.1 1 2\n", "level_v r\n0.1 nan\n"])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_fit.read_table(path, 2)


def test_table_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_table(tmp_path / "none.txt", 2)


def test_level_grid_takes_nine_even_levels_only():
    levels = 0.1 + numpy.arange(9) * 0.2
    assert model_fit.level_grid(levels) == pytest.approx((0.1, 1.7))
    with pytest.raises(MeasureError):
        model_fit.level_grid(levels[:8])
    with pytest.raises(MeasureError):
        model_fit.level_grid(levels[::-1])
    uneven = levels.copy()
    uneven[4] += 0.05
    with pytest.raises(MeasureError):
        model_fit.level_grid(uneven)


# ----------------------------------------------------------------------
# Open-loop response
# ----------------------------------------------------------------------

def two_pole(gain, dominant, second):
    frequency = numpy.logspace(-2, 9, 221)
    s = 1j * frequency
    return frequency, gain / ((1 + s / dominant) * (1 + s / second))


def test_loop_figures_of_two_pole_amplifier():
    frequency, response = two_pole(1e4, 400.0, 20e6)
    gain, unity, second = model_fit.loop_figures(frequency, response)
    expected_unity = 4e6 / math.sqrt(1 + (4e6 / 20e6) ** 2)
    assert gain == pytest.approx(1e4, rel=1e-3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert second == pytest.approx(20e6, rel=0.02)
    assert model_fit.gain_bandwidth(unity, second) == pytest.approx(4e6, rel=0.02)


def test_loop_figures_refuse_swapped_sign_and_no_crossing():
    frequency, response = two_pole(1e4, 400.0, 20e6)
    with pytest.raises(MeasureError):
        model_fit.loop_figures(frequency, -response)
    with pytest.raises(MeasureError):
        model_fit.loop_figures(frequency, response * 1e-6)
    with pytest.raises(MeasureError):
        model_fit.loop_figures(frequency[::-1], response[::-1])


# ----------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------

@pytest.mark.parametrize("initial, final, slope", [(0.4, 1.4, 3e6), (1.4, 0.4, 2e6)])
def test_slew_rate_of_known_ramp(initial, final, slope):
    t = numpy.linspace(0, 2e-6, 2001)
    duration = abs(final - initial) / slope
    share = numpy.clip((t - 0.5e-6) / duration, 0, 1)
    v = initial + (final - initial) * share
    assert model_fit.slew_rate(t, v, 0.4e-6, 2e-6, initial, final) == pytest.approx(slope, rel=1e-3)


def test_slew_rate_refuses_step_that_stops_short():
    t = numpy.linspace(0, 2e-6, 2001)
    v = 0.4 + 0.5 * numpy.clip((t - 0.5e-6) / 0.3e-6, 0, 1)
    with pytest.raises(MeasureError):
        model_fit.slew_rate(t, v, 0.4e-6, 2e-6, 0.4, 1.4)


# ----------------------------------------------------------------------
# Input recovery
# ----------------------------------------------------------------------

def test_input_recovery_of_known_branches():
    step = 1e-9
    t = numpy.arange(0, 4e-6, step)
    resistance, c_mux = 10e3, 1e-12
    c_diff, c_slow, tau = 0.8e-12, 0.4e-12, 150e-9

    # Output slewing at 3 V/us, and the mux node that the branches give behind the source
    out = 0.4 + numpy.clip((t - 1e-6) / (1 / 3e6), 0, 1)
    source = numpy.where(t > 1e-6, 1.4, 0.4)
    lag = model_fit.lagged(out, step, tau)
    mux = numpy.empty_like(t)
    mux[0] = 0.4
    total = c_mux + c_diff
    for k in range(1, len(t)):
        drive = c_diff * (out[k] - out[k - 1]) / step - c_slow * (out[k] - lag[k]) / tau + source[k] / resistance
        mux[k] = (total * mux[k - 1] / step + drive) / (total / step + 1 / resistance)

    fitted = model_fit.input_recovery(t, out, mux, lambda time: 1.4 if time > 1e-6 else 0.4, resistance, c_mux,
                                      [(1.06e-6, 3.9e-6)], step)
    assert fitted[0] == pytest.approx(c_diff, rel=0.1)
    assert fitted[1] == pytest.approx(c_slow, rel=0.1)
    assert fitted[2] == pytest.approx(tau, rel=0.1)


# ----------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------

def test_settle_error_picks_worst_step_in_both_orders():
    assert model_fit.settle_error([1.1e-6, 0.8e-6], [1.0e-6, 1.0e-6]) == pytest.approx((20.0, 1))
    assert model_fit.settle_error([0.8e-6, 1.1e-6], [1.0e-6, 1.0e-6]) == pytest.approx((20.0, 0))
    assert model_fit.settle_error([2e-6], [1e-6])[0] == pytest.approx(100.0)


def test_settle_error_refuses_missing_or_bad_times():
    with pytest.raises(MeasureError):
        model_fit.settle_error([1e-6], [1e-6, 1e-6])
    with pytest.raises(MeasureError):
        model_fit.settle_error([1e-6, -1e-6], [1e-6, 1e-6])
    with pytest.raises(MeasureError):
        model_fit.settle_error([], [])


def rc_steps(path, tau):
    """Pad record of the settling bench with RC steps up and down at its select edges."""
    t = numpy.arange(0, 30e-6, 2e-9)
    v = numpy.full_like(t, 0.4)
    up, down = t >= 11.45e-6, t >= 21.45e-6
    v[up] = 1.4 - 1.0 * numpy.exp(-(t[up] - 11.45e-6) / tau)
    v[down] = 0.4 + (v[down][0] - 0.4) * numpy.exp(-(t[down] - 21.45e-6) / tau)
    return write_wrdata(path, t, v)


def test_settle_times_of_rc_steps(tmp_path):
    tau = 100e-9
    rc_steps(tmp_path / "settling.dat", tau)
    up, down = model_bench.settle_times(tmp_path, "synthetic")
    assert up == pytest.approx(tau * math.log(1.0 / 1e-3), rel=0.01)
    assert down == pytest.approx(tau * math.log(1.0 / 1e-3), rel=0.01)


def test_settle_times_refuse_missing_or_garbled_record(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.settle_times(tmp_path, "missing")
    (tmp_path / "settling.dat").write_text("0 0.4\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        model_bench.settle_times(tmp_path, "garbled")


def test_selection_check_refuses_failed_or_absent_selection(tmp_path):
    model_bench.selections_ok("selections_ok = 1\n", tmp_path, "good")
    for text in ("selections_ok = 0\n", "", "selections_ok = 1\nselections_ok = 1\n"):
        with pytest.raises(MeasureError):
            model_bench.selections_ok(text, tmp_path, "bad")


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------

def card_parameters():
    return {"level_low": 0.1, "level_high": 1.7, "c_sel": 34e-15, "c_en": 52e-15,
            "r": [1000.0 + k for k in range(9)], "c": [1e-12] * 9, "offset": [2e-4] * 9, "gain": [1e4] * 9,
            "gbw": [4e6] * 9, "second": [15e6] * 9, "slew_up": 3.3e6, "slew_down": 3.4e6,
            "c_diff": 0.8e-12, "c_slow": 0.4e-12, "tau_slow": 150e-9,
            "r_series": 265.0, "c_core": 47e-15, "c_pad": 364e-15}


def test_model_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model_fit.model_card(card_parameters()))
    card = model_fit.read_card(path)
    for name, value in card_parameters().items():
        assert card[name] == pytest.approx(value, rel=1e-5)


def test_model_card_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_card(tmp_path / "none.spice")
    path = tmp_path / "card.spice"
    path.write_text(model_fit.model_card(card_parameters()).replace("r_3=", "r_3=x"))
    with pytest.raises(MeasureError):
        model_fit.read_card(path)
    path.write_text(model_fit.model_card(card_parameters()).replace("slew_up=", "slew_rise="))
    with pytest.raises(MeasureError):
        model_fit.read_card(path)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "model bench error" in capsys.readouterr().err


def test_parameters_refuse_missing_tables(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.parameters(tmp_path)


def test_figures_name_every_parameter_group():
    parameters = dict(card_parameters(), unity=[3.5e6] * 9)
    figures = dict(model_bench.figures(parameters))
    assert figures["channel_r_max_ohm"] == pytest.approx(1008.0)
    assert figures["dominant_pole_middle_hz"] == pytest.approx(400.0)
    assert figures["slew_down_v_per_us"] == pytest.approx(3.4)
    assert figures["input_tau_slow_ns"] == pytest.approx(150.0)


# ----------------------------------------------------------------------
# Long THD record
# ----------------------------------------------------------------------

def test_thd_record_fails_without_bench_run(tmp_path, capsys):
    import model_thd
    assert model_thd.main([str(tmp_path / "none"), "--folder", str(tmp_path / "run")]) == 1
    assert "model thd error" in capsys.readouterr().err
