# ----------------------------------------------------------------------
# test_frames.py   serial stimulus generator for the test register
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import frames  # noqa: E402


def rising_edges(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level and not before]


# ----------------------------------------------------------------------
# Trailing clocks
# ----------------------------------------------------------------------

def test_wake_frames_get_the_long_tail():
    schedule = [(1e-6, 1, 0), (11e-6, 1, 2), (21e-6, 0, 0), (31e-6, 1, 5), (41e-6, 0, 3), (51e-6, 0, 1)]
    assert frames.trailing_edges(schedule) == [35, 5, 5, 35, 5, 5]


def test_edge_count_and_select_edge():
    signals = frames.frames([(1e-6, 1, 6), (11e-6, 1, 3)], 0.2e-6)
    edges = rising_edges(signals["sclk"])
    assert len(edges) == (4 + 35) + (4 + 5)
    # The fifth rising edge of a frame is its select edge, with cs_n already high
    assert edges[4] == pytest.approx(1.45e-6)
    assert edges[4 + 35 + 4] == pytest.approx(11.45e-6)
    assert edges[4 + 34] == pytest.approx(1e-6 + 38.5 * frames.PERIOD)


def test_bits_msb_first():
    signals = frames.frames([(1e-6, 1, 6)], 0.2e-6)
    levels = [level for _, level in signals["sdi"][1:]]
    assert levels == [1, 1, 1, 0]
    signals = frames.frames([(1e-6, 0, 1)], 0.2e-6)
    assert [level for _, level in signals["sdi"][1:]] == [0, 0, 0, 1]


# ----------------------------------------------------------------------
# Bad schedules
# ----------------------------------------------------------------------

def test_overlapping_frames_fail():
    # A wake frame and its tail take 3.9 us
    with pytest.raises(ValueError):
        frames.frames([(1e-6, 1, 0), (4e-6, 1, 1)], 0.2e-6)
    frames.frames([(1e-6, 1, 0), (5e-6, 1, 1)], 0.2e-6)


def test_bad_channel_fails():
    with pytest.raises(ValueError):
        frames.frames([(1e-6, 1, 8)], 0.2e-6)
    with pytest.raises(ValueError):
        frames.frames([(1e-6, 2, 0)], 0.2e-6)


def test_garbled_argument_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["frames.py", "--frame", "1:x:0", "-o", str(tmp_path / "out.inc")])
    with pytest.raises(ValueError):
        frames.main()
    monkeypatch.setattr(sys, "argv", ["frames.py", "-o", str(tmp_path / "out.inc")])
    with pytest.raises(SystemExit):
        frames.main()
    assert not (tmp_path / "out.inc").exists()
