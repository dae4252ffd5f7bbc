"""Frame measurement against synthetic waveforms with known answers."""

import numpy as np
import pytest

from samux4 import frame
from samux4.waveform import WaveformError, crossings, load_table

VDD = 1.8
STEP = 0.1e-9
ALTERNATING = [0.5, -0.5, 0.5, -0.5]
DISTINCT = [-0.25, -0.5, 0.25, 0.5]


def synthetic(settling_uv=(0, 0, 0, 0), static_mv=(0, 0, 0, 0), kick_mv=0.0, current=1e-3, busy_pulses=4,
              extension=400e-9, ready_low_frame=None):
    """The bench's four frames, with chosen errors in the reads."""
    starts, extended = [], {}
    t = 200e-9
    for f in range(frame.FRAMES):
        starts.append(t)
        t += 1e-6
        for channel, index in frame.EXTENDED.items():
            if index == f:
                extended.setdefault(f, set()).add(channel)
                t += extension
    stop = t + 100e-9
    time = np.arange(0, stop, STEP)
    table = {"time": time, "vsupply": np.full_like(time, VDD), "isupply": np.full_like(time, current)}
    table["busy"] = np.zeros_like(time)
    table["overrun"] = np.zeros_like(time)
    table["ready"] = np.full_like(time, VDD)
    for k in range(4):
        table[f"en{k + 1}"] = np.zeros_like(time)
        table[f"vin{k + 1}"] = np.where(time < starts[1] - 300e-9, DISTINCT[k], ALTERNATING[k])
    differential = np.full_like(time, ALTERNATING[3])
    table["outp"] = differential

    for f, start in enumerate(starts):
        end = start + 400e-9 + extension * len(extended.get(f, ()))
        if f < busy_pulses:
            table["busy"][(time >= start) & (time < end)] = VDD
        if f == ready_low_frame:
            table["ready"][(time >= start - 50e-9) & (time < end)] = 0.0
        values = DISTINCT if f == frame.DISTINCT else ALTERNATING
        shift = 0.0
        for k in range(4):
            rise = start + 5e-9 + 100e-9 * k + shift
            fall = start + 90e-9 + 100e-9 * k + shift
            if k + 1 in extended.get(f, ()):
                fall += extension
                shift += extension
            table[f"en{k + 1}"][(time >= rise) & (time < fall)] = VDD

            # load moves to the channel's value, with the chosen errors
            target = values[k]
            if f == frame.DISTINCT:
                target += static_mv[k] * 1e-3
            if f == frame.JUDGED:
                target += settling_uv[k] * 1e-6
            differential[(time >= rise + 20e-9) & (time < fall)] = target

            # the mux kicks the load when it opens, 0.5 ns after the enable falls
            after = time >= fall + 0.5e-9
            differential[after] = target + kick_mv * 1e-3
    table["outn"] = np.zeros_like(time)
    return table


def test_clean_frames_read_no_error():
    figures, _, _ = frame.analyse(synthetic())
    assert figures["static_err_mv"] == pytest.approx(0, abs=1e-9)
    for k in range(1, 5):
        assert figures[f"err_ch{k}_uv"] == pytest.approx(0, abs=1e-6)


def test_settling_errors_are_read_per_channel():
    figures, _, _ = frame.analyse(synthetic(settling_uv=(240, -120, 60, -30)))
    assert figures["err_ch1_uv"] == pytest.approx(240, rel=1e-6)
    assert figures["err_ch2_uv"] == pytest.approx(120, rel=1e-6)
    assert figures["err_ch3_uv"] == pytest.approx(60, rel=1e-6)
    assert figures["err_ch4_uv"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("errors", [(1.0, 3.0, 0.0, 0.0), (3.0, 1.0, 0.0, 0.0), (0.0, 0.0, -1.0, 3.5)])
def test_static_error_is_the_worst_channel(errors):
    figures, _, _ = frame.analyse(synthetic(static_mv=errors))
    assert figures["static_err_mv"] == pytest.approx(max(abs(e) for e in errors), rel=1e-6)


def test_read_comes_after_the_enable_falls():
    # A read taken at or before the falling edge misses the kick and reads the settled value.
    _, reads, _ = frame.analyse(synthetic(kick_mv=1.5))
    assert reads[frame.DISTINCT][0] == pytest.approx(DISTINCT[0] + 1.5e-3, abs=1e-9)


def test_read_delay_is_two_nanoseconds():
    table = synthetic()
    time = table["time"]
    fall = crossings(time, table["en1"], VDD / 2, -1)[frame.DISTINCT]
    # a ramp after the first enable falls tells a 2 ns read from a 1 ns or 4 ns one
    ramp = (time > fall) & (time < fall + 10e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][ramp] += (time[ramp] - fall) * 1e6
    _, reads, _ = frame.analyse(table)
    assert reads[frame.DISTINCT][0] - DISTINCT[0] == pytest.approx(2e-3, rel=0.05)


def test_swapped_outputs_are_a_large_error():
    table = synthetic()
    table["outp"], table["outn"] = table["outn"], table["outp"]
    with pytest.raises(frame.FrameError):
        frame.analyse(table)


def test_power_is_supply_times_current():
    figures, _, _ = frame.analyse(synthetic(current=0.5e-3))
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)


def test_overrun_fails_the_bench():
    table = synthetic()
    table["overrun"][-10:] = VDD
    with pytest.raises(frame.FrameError, match="overrun"):
        frame.analyse(table)


def test_missing_busy_pulse_fails_the_bench():
    with pytest.raises(frame.FrameError, match="busy"):
        frame.analyse(synthetic(busy_pulses=3))


@pytest.mark.parametrize("low_frame", [0, 3])
def test_frame_started_before_ready_fails_the_bench(low_frame):
    with pytest.raises(frame.FrameError, match="ready low"):
        frame.analyse(synthetic(ready_low_frame=low_frame))


def test_judged_slot_must_open_from_the_opposite_full_scale():
    table = synthetic()
    start = crossings(table["time"], table["busy"], VDD / 2, +1)[frame.JUDGED]
    before = (table["time"] > start - 300e-9) & (table["time"] < start + 20e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][before] = 0.49
    with pytest.raises(frame.FrameError, match="opposite full scale"):
        frame.analyse(table)


def opening_missed_by(miss_mv):
    """The load before channel 1's judged slot left at -0.5 V plus a miss, against its +0.5 V input."""
    table = synthetic()
    time = table["time"]
    start = crossings(time, table["busy"], VDD / 2, +1)[frame.JUDGED]
    before = (time > start - 300e-9) & (time < start + 5e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][before] = -0.5 + miss_mv * 1e-3
    return table


@pytest.mark.parametrize("miss_mv", [4.0, -4.0])
def test_opening_within_five_millivolts_passes(miss_mv):
    frame.analyse(opening_missed_by(miss_mv))


@pytest.mark.parametrize("miss_mv", [6.0, -6.0])
def test_opening_six_millivolts_off_fails(miss_mv):
    with pytest.raises(frame.FrameError, match="channel 1's judged slot opened 6.00 mV"):
        frame.analyse(opening_missed_by(miss_mv))


def test_opening_check_reads_the_load_before_the_slot():
    # the frame's own load at -0.5 V is what the check sees, with no miss
    table = opening_missed_by(0.0)
    start = crossings(table["time"], table["busy"], VDD / 2, +1)[frame.JUDGED]
    assert table["outp"][np.searchsorted(table["time"], start)] == pytest.approx(-0.5)
    frame.analyse(table)


@pytest.mark.parametrize("extension", [0.0, 300e-9, 395e-9, 405e-9, 800e-9])
def test_reference_slot_must_last_400_ns_longer(extension):
    with pytest.raises(frame.FrameError, match="reference slot lasted"):
        frame.analyse(synthetic(extension=extension))


def test_reference_slot_extension_is_measured_from_the_enables():
    frame.analyse(synthetic(extension=401e-9))


def test_kick_at_the_enable_edge_is_not_the_opening():
    table = synthetic()
    time = table["time"]
    start = crossings(time, table["busy"], VDD / 2, +1)[frame.JUDGED]
    rise = start + 5e-9
    edge = (time >= rise) & (time < rise + 0.3e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][edge] += 6e-3
    frame.analyse(table)


def test_missing_column_fails():
    table = synthetic()
    del table["en3"]
    with pytest.raises(frame.FrameError, match="en3"):
        frame.analyse(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "frame.dat"
    path.write_text("time outp outn\n0 0.1\n1e-9 nonsense 0\n")
    with pytest.raises(WaveformError):
        load_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "frame.dat"
    path.write_text("")
    with pytest.raises(WaveformError):
        load_table(path)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert frame.main(["frame", str(tmp_path / "absent.dat")]) == 1
    assert "frame:" in capsys.readouterr().err
