"""Hold bench: flag reading, the replay's input and output, and the lock judgement"""

import numpy as np
import pytest

from mpclk import measure, spice
from mpclk.benches import hold

VDD = 0.7
PERIOD = 4e-9


def flag_wave(levels, start=1e-9, delay=60e-12, step=3e-12):
    """A flag that takes each level delay after its clk_ref rise, with 20 ps edges, and the rises."""
    edges = start + PERIOD * np.arange(len(levels))
    time = np.arange(0, edges[-1] + PERIOD, step)
    level = np.zeros_like(time)
    previous = 0.0
    for edge, value in zip(edges, levels):
        target = VDD * value
        ramp = np.clip((time - edge - delay) / 20e-12, 0, 1)
        level = np.where(time > edge + delay, previous + (target - previous) * ramp, level)
        previous = target
    return time, level, edges


# Flag reading

def test_each_edge_reads_the_level_before_it_changes():
    print("flags set at cycles 2 and 4, read one edge later", flush=True)
    time, level, edges = flag_wave([0, 1, 0, 1, 1, 0])
    bits, volts = hold.flag_levels(time, level, edges, VDD)
    print(f"  read {bits.astype(int).tolist()}", flush=True)
    assert bits.tolist() == [False, False, True, False, True, True]
    assert np.all((volts < 0.01) | (volts > VDD - 0.01))


def test_reading_refuses_edges_outside_the_wave_and_garbled_waves():
    print("an edge past the end, a NaN and a short wave", flush=True)
    time, level, edges = flag_wave([0, 1, 0])
    with pytest.raises(measure.MeasureError):
        hold.flag_levels(time, level, np.append(edges, time[-1] + 1e-9), VDD)
    broken = level.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        hold.flag_levels(time, broken, edges, VDD)
    with pytest.raises(measure.MeasureError):
        hold.flag_levels(time, level[:-1], edges, VDD)
    with pytest.raises(measure.MeasureError):
        hold.flag_levels(time, level, [], VDD)


# Replay input and output

def test_samples_are_numbered_from_one():
    print("three cycles of samples", flush=True)
    text = hold.sample_lines(np.array([True, False, False]), np.array([False, False, True]))
    assert text == "1 1 0\n2 0 0\n3 0 1\n"
    with pytest.raises(measure.MeasureError):
        hold.sample_lines(np.array([True]), np.array([True, False]))
    with pytest.raises(measure.MeasureError):
        hold.sample_lines(np.array([1, 0]), np.array([0, 0]))


def test_replay_output_is_read_cycle_by_cycle():
    print("three cycles and their count", flush=True)
    text = ("cycle 1 lock_seen 0 loss_seen 0\ncycle 2 lock_seen 1 loss_seen 0\ncycle 3 lock_seen 0 loss_seen 1\n"
            "cycles = 3\n")
    lock_seen, loss_seen = hold.read_replay(text, 3)
    assert lock_seen.tolist() == [False, True, False]
    assert loss_seen.tolist() == [False, False, True]


@pytest.mark.parametrize("text", [
    "",
    "cycle 1 lock_seen 0 loss_seen 0\ncycle 2 lock_seen 0 loss_seen 0\n",
    "cycle 1 lock_seen 0 loss_seen 0\ncycle 2 lock_seen x loss_seen 0\ncycles = 2\n",
    "cycle 1 lock_seen 0 loss_seen 0\ncycle 3 lock_seen 0 loss_seen 0\ncycles = 2\n",
    "cycle 1 lock_seen 0 loss_seen 0\ncycles = 1\n",
    "cycle 1 lock_seen 0 loss_seen 0\nFATAL: garbled sample line\ncycle 2 lock_seen 0 loss_seen 0\ncycles = 2\n",
])
def test_replay_output_that_is_short_unknown_or_garbled_fails(text):
    print(f"  output of {len(text.splitlines())} lines", flush=True)
    with pytest.raises(spice.SimulationError):
        hold.read_replay(text, 2)


def test_loss_rises_are_counted_once():
    print("two runs of loss_seen", flush=True)
    assert hold.rises([True, True, False, True, False, False, True]).tolist() == [0, 3, 6]
    assert hold.rises([False, False]).tolist() == []


def test_a_stop_outside_the_range_fails(monkeypatch):
    print("MPCLK_HOLD_STOP unset, short, long and garbled", flush=True)
    monkeypatch.delenv("MPCLK_HOLD_STOP", raising=False)
    assert hold.stop_time() == hold.STOP
    monkeypatch.setenv("MPCLK_HOLD_STOP", "150e-9")
    assert hold.stop_time() == pytest.approx(150e-9)
    for text in ("10e-9", "1e-6", "soon"):
        monkeypatch.setenv("MPCLK_HOLD_STOP", text)
        with pytest.raises(ValueError):
            hold.stop_time()


# Lock judgement

def judged(capsys, lock_seen, loss_seen, errors):
    """The figures and lines that judge prints for per-cycle outputs, one fb edge a cycle."""
    edges = 66e-9 + PERIOD * np.arange(len(lock_seen))
    errors = np.asarray(errors, dtype=float)
    hold.judge(edges, 62e-9, np.array(lock_seen), np.array(loss_seen), edges + errors, errors, 100e-9)
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}
    return figures, lines


def test_lock_then_one_loss(capsys):
    lock_seen = [False] * 3 + [True] * 3 + [False] * 4
    loss_seen = [True] + [False] * 6 + [True] * 2 + [False]
    errors = [150e-12, 60e-12, 20e-12, 5e-12, -3e-12, 4e-12, 70e-12, 80e-12, 10e-12, 2e-12]
    figures, lines = judged(capsys, lock_seen, loss_seen, errors)
    print("\n".join(lines), flush=True)
    assert figures["locked"] == 1 and figures["losses_after_lock"] == 1
    assert figures["first_lock_ns"] == pytest.approx(16.0)
    assert figures["initial_error_ps"] == pytest.approx(150)
    assert figures["peak_error_after_lock_ps"] == pytest.approx(80)
    shown = [line for line in lines if line.startswith("loss_seen after the clk_ref rise at 94.000 ns")]
    assert len(shown) == 1 and shown[0].endswith("for 2 cycles")
    assert not any(line.startswith("no loss") for line in lines)


def test_lock_held_to_the_end(capsys):
    errors = [90e-12, -4e-12, 1e-12, -2e-12]
    figures, lines = judged(capsys, [False, True, True, True], [True, False, False, False], errors)
    print("\n".join(lines), flush=True)
    # The cycle whose edge raised lock_seen counts, its fb edge early
    assert figures["losses_after_lock"] == 0 and figures["peak_error_after_lock_ps"] == pytest.approx(4)
    assert "no loss of lock after the first lock up to STOP (100 ns)" in lines


def test_no_lock_gives_no_lock_figures(capsys):
    figures, lines = judged(capsys, [False] * 4, [False, True, True, False], [90e-12, 80e-12, 70e-12, 60e-12])
    print("\n".join(lines), flush=True)
    assert figures == {"initial_error_ps": pytest.approx(90), "locked": 0}
