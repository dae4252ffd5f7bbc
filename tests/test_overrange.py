"""Over-range measurement against synthetic waveforms with known answers."""

import numpy as np
import pytest

from samux4 import overrange
from samux4.waveform import WaveformError, crossings, load_table

VDD = 1.8
STEP = 0.1e-9
FIRST_HOLD = 1.295e-6
NORMAL = [0.25, -0.25, -0.5, 0.5]
BEYOND = (VDD + 1) - (-1)
AFTER = -0.5


def inputs_of(frame):
    values = list(NORMAL)
    if frame == overrange.OVERRANGE_FRAME:
        values[1] = BEYOND
    if frame == overrange.OVERRANGE_FRAME + 1:
        values[1] = AFTER
    return values


def synthetic(errors_mv=None, pins_beyond=0.7, busy_pulses=overrange.FRAMES):
    """Two frames as the bench runs them; errors_mv maps (frame, channel) to a read error."""
    errors_mv = errors_mv or {}
    starts = [FIRST_HOLD + 1e-6 * f for f in range(overrange.FRAMES)]
    time = np.arange(0, starts[-1] + 500e-9, STEP)
    table = {
        "time": time,
        "vsupply": np.full_like(time, VDD),
        "supply": np.full_like(time, VDD),
        "busy": np.zeros_like(time),
        "overrun": np.zeros_like(time),
        "ready": np.full_like(time, VDD),
        "pin2p": np.full_like(time, 0.675),
        "pin2n": np.full_like(time, 0.925),
    }
    for k in range(1, 5):
        table[f"en{k}"] = np.zeros_like(time)
        table[f"vin{k}"] = np.zeros_like(time)

    # inputs change in the track phase before each hold
    for f, start in enumerate(starts):
        window = time >= start - 500e-9
        for k in range(1, 5):
            table[f"vin{k}"][window] = inputs_of(f)[k - 1]
    over = starts[overrange.OVERRANGE_FRAME]
    hold = (time >= over - 500e-9) & (time < over + 500e-9)
    table["pin2p"][hold] = VDD + pins_beyond
    table["pin2n"][hold] = -pins_beyond

    differential = np.zeros_like(time)
    for f, start in enumerate(starts):
        if f < busy_pulses:
            table["busy"][(time >= start) & (time < start + 400e-9)] = VDD
        for k in range(1, 5):
            rise = start + 5e-9 + 100e-9 * (k - 1)
            fall = start + 90e-9 + 100e-9 * (k - 1)
            table[f"en{k}"][(time >= rise) & (time < fall)] = VDD
            value = inputs_of(f)[k - 1] + errors_mv.get((f, k), 0.0) * 1e-3
            differential[time >= rise + 20e-9] = value
    table["outp"] = differential / 2
    table["outn"] = -differential / 2
    return table


def test_clean_frames_read_no_error():
    figures, _, _ = overrange.analyse(synthetic())
    assert figures["static_err_mv"] == pytest.approx(0, abs=1e-9)


def test_judged_reads_set_the_figure():
    figures, _, _ = overrange.analyse(synthetic({(0, 3): 3.0, (1, 2): -4.0, (0, 1): 1.0}))
    assert figures["static_err_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_pair_sets_the_figure_in_either_order(order):
    pairs = overrange.judged_reads()
    assert pairs[0] == (0, 1) and pairs[-1] == (1, 2)
    worst, other = (pairs[0], pairs[-1]) if order == "worst first" else (pairs[-1], pairs[0])
    figures, _, _ = overrange.analyse(synthetic({worst: -4.0, other: 1.5}))
    assert figures["static_err_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("frame, channel", [(0, 2), (1, 1), (1, 3), (1, 4)])
def test_reads_outside_the_judged_set_are_not_counted(frame, channel):
    figures, _, _ = overrange.analyse(synthetic({(frame, channel): 40.0}))
    assert figures["static_err_mv"] == pytest.approx(0, abs=1e-9)


def test_swapped_outputs_read_twice_the_input():
    table = synthetic()
    table["outp"], table["outn"] = table["outn"], table["outp"]
    figures, _, _ = overrange.analyse(table)
    assert figures["static_err_mv"] == pytest.approx(1000, rel=1e-6)


def test_read_delay_is_two_nanoseconds():
    table = synthetic()
    time = table["time"]
    start = crossings(time, table["busy"], VDD / 2, +1)[overrange.OVERRANGE_FRAME]
    fall = crossings(time, table["en3"], VDD / 2, -1)
    fall = fall[fall > start][0]
    ramp = (time > fall) & (time < fall + 10e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][ramp] += (time[ramp] - fall) * 1e6
    figures, _, _ = overrange.analyse(table)
    assert figures["static_err_mv"] == pytest.approx(2.0, rel=0.05)


def test_pins_inside_the_rails_fail_the_bench():
    with pytest.raises(overrange.OverrangeError, match="pins"):
        overrange.analyse(synthetic(pins_beyond=0.1))


def test_missing_busy_pulse_fails_the_bench():
    with pytest.raises(overrange.OverrangeError, match="busy"):
        overrange.analyse(synthetic(busy_pulses=overrange.FRAMES - 1))


def test_overrun_fails_the_bench():
    table = synthetic()
    table["overrun"][-10:] = VDD
    with pytest.raises(overrange.OverrangeError, match="overrun"):
        overrange.analyse(table)


def test_missing_column_fails():
    table = synthetic()
    del table["pin2n"]
    with pytest.raises(overrange.OverrangeError, match="pin2n"):
        overrange.analyse(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "overrange.dat"
    path.write_text("time outp outn busy\n0 0.1 0.2 0\n1e-9 0.1 garbled 0\n")
    with pytest.raises(WaveformError):
        load_table(path)
    assert overrange.main(["overrange", str(path)]) == 1
