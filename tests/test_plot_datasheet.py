# ----------------------------------------------------------------------
# test_plot_datasheet.py   inputs and output of the datasheet plots
# ----------------------------------------------------------------------
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def write_spectrum(path, rows, header="frequency_hz,level_dbc"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


GOOD_ROWS = ["5000,-150", "10000,0", "15000,-150", "20000,-70", "30000,-85"]


# ----------------------------------------------------------------------
# Spectrum CSV
# ----------------------------------------------------------------------

def test_spectrum_reads_columns(tmp_path):
    frequency, level = plot_datasheet.read_spectrum(write_spectrum(tmp_path / "s.csv", GOOD_ROWS))
    assert frequency[1] == 10000 and level[3] == -70


@pytest.mark.parametrize("rows, header", [
    (GOOD_ROWS, "level_dbc,frequency_hz"),
    (GOOD_ROWS[:1] + ["10000,0,1"] + GOOD_ROWS[2:], "frequency_hz,level_dbc"),
    (GOOD_ROWS[:2] + ["15000,x"] + GOOD_ROWS[3:], "frequency_hz,level_dbc"),
    (["5000,-150", "10000,-6", "20000,-70"], "frequency_hz,level_dbc"),
    (["10000,0", "5000,-150", "20000,-70"], "frequency_hz,level_dbc"),
    (["10000,0"], "frequency_hz,level_dbc"),
])
def test_spectrum_refuses_garbled(tmp_path, rows, header):
    with pytest.raises(PlotError):
        plot_datasheet.read_spectrum(write_spectrum(tmp_path / "bad.csv", rows, header))


def test_spectrum_refuses_missing(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.read_spectrum(tmp_path / "none.csv")


# ----------------------------------------------------------------------
# Run sources
# ----------------------------------------------------------------------

def test_run_source_names_extracted_and_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* mural_core, extracted by Magic\n.subckt a\n.ends\n"
                                          "* mural_bias\n.subckt b\n.ends\n")
    assert plot_datasheet.run_source(tmp_path) == "extracted mural_core; schematic mural_bias"


def test_run_source_refuses_unknown(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.run_source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt a\n.ends\n")
    with pytest.raises(PlotError):
        plot_datasheet.run_source(tmp_path)


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def test_spectrum_plot_size(tmp_path):
    rows = ["2500,-150", "5000,-150", "7500,-150", "10000,0"] + [f"{k * 2500},{-60 - k}" for k in range(5, 45)]
    csv = write_spectrum(tmp_path / "s.csv", rows)
    assert plot_datasheet.main(["--thd-spectrum", str(csv), "--thd-source", "test", "-o", str(tmp_path)]) == 0
    png = (tmp_path / "thd_spectrum.png").read_bytes()
    width, height = struct.unpack(">II", png[16:24])
    assert (width, height) == (800, 500)
    assert len(png) < 80 * 1024


def test_failed_plot_fails_the_command(tmp_path):
    assert plot_datasheet.main(["--thd-spectrum", str(tmp_path / "none.csv"), "--thd-source", "test",
                                "-o", str(tmp_path)]) == 1
    assert plot_datasheet.main(["--leakage", str(tmp_path), "-o", str(tmp_path)]) == 1


# ----------------------------------------------------------------------
# Pad current of the tolerant pad
# ----------------------------------------------------------------------

PRINT_HEADER = ["                Constant values", "-" * 40, "Index   level           current", "-" * 40]


def write_pad_run(folder, scale=1.0):
    """A run folder of hv_pad_current with known currents, 2 nA per volt of pad level."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* mural_core, extracted by Magic\n* mural_pad\n")
    levels = [0.0, 0.5, 1.0, 5.5]
    for state in ("powerdown", "held", "open"):
        rows = [f"{index}\t{level:e}\t{-2e-9 * level * scale:e}" + ("\t1.0e-02" if state == "open" else "")
                for index, level in enumerate(levels)]
        (folder / f"pad_current_{state}.txt").write_text("\n".join(PRINT_HEADER + rows) + "\n")
    return folder


def test_print_columns_known_answer(tmp_path):
    run = write_pad_run(tmp_path / "mural_hv.sim.hv_pad_current/spec/hv_pad_current/ff_temp_85.0")
    level, current = plot_datasheet.read_print_columns(run / "pad_current_held.txt", 2)
    assert list(level) == [0.0, 0.5, 1.0, 5.5]
    assert current[-1] == pytest.approx(-11e-9)
    level, current, rail = plot_datasheet.read_print_columns(run / "pad_current_open.txt", 3)
    assert rail[0] == pytest.approx(0.01)


@pytest.mark.parametrize("row", ["0\t1.0\tnan", "0\t1.0", "0\t1.0\tabc"])
def test_print_columns_refuse_garbled(tmp_path, row):
    path = tmp_path / "p.txt"
    path.write_text("\n".join(PRINT_HEADER + [row, "1\t2.0\t3.0"]) + "\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_print_columns(path, 2)


def test_pad_current_plot(tmp_path):
    runs = [write_pad_run(tmp_path / f"mural_hv.sim.hv_pad_current/spec/hv_pad_current/{name}", scale)
            for name, scale in (("ss_temp_85.0", 1.0), ("ff_temp_85.0", 3.0))]
    config = tmp_path / "hv.toml"
    config.write_text('[[spec]]\nname = "hv_pad_current"\nmax = 100\n')
    arguments = ["--pad-current", *map(str, runs), "--config-hv", str(config), "-o", str(tmp_path)]
    assert plot_datasheet.main(arguments) == 0
    png = (tmp_path / "pad_current_hv.png").read_bytes()
    assert struct.unpack(">II", png[16:24]) == (800, 500)
    (runs[1] / "pad_current_open.txt").unlink()
    assert plot_datasheet.main(arguments) == 1
