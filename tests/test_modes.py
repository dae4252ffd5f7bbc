"""Modes measurement against synthetic waveforms with known answers."""

import numpy as np
import pytest

from samux4 import modes
from samux4.waveform import crossings

VDD = 1.8
STEP = 0.1e-9
INPUTS = {1: -0.5, 2: 0.5, 3: -0.5, 4: -0.5}
SLOT = 90e-9
BREAK = 10e-9
SETTLE = 20e-9
POWER_UP = 100e-9
FULL_START = 200e-9
STANDBY_DELAY = 500e-9
FRAME_PERIOD = 1e-6
ACTIVE_CURRENT = 2e-3
STANDBY_CURRENT = 5e-6


def frame_slots(start, order, extension=None):
    """(rise, fall) of each slot in the order read, and the end of the last one."""
    extension = extension or {}
    edges = {}
    t = start
    for k in order:
        rise = t + BREAK
        fall = rise + SLOT + extension.get(k, 0.0)
        edges[k] = (rise, fall)
        t = fall
    return edges, t


def schedule(standby=1e-6, wake=1e-6, ready_lead=20e-9, judged_order=(2, 3), extension=None):
    """Edge times of one run of the bench."""
    reference_extension = {2: modes.EXTENSION, 3: modes.EXTENSION}
    reference_extension.update(extension or {})

    times = {"full": FULL_START}
    times["standby"] = FULL_START + STANDBY_DELAY
    times["wake"] = times["standby"] + standby
    times["ready"] = times["wake"] + wake
    times["judged"] = times["ready"] + ready_lead
    times["reference"] = times["judged"] + FRAME_PERIOD

    slots = [
        frame_slots(times["full"], (1, 2, 3, 4)),
        frame_slots(times["judged"], judged_order),
        frame_slots(times["reference"], (2, 3), reference_extension),
    ]
    times["stop"] = slots[-1][1] + 100e-9
    return times, slots


def synthetic(settling_uv=(0.0, 0.0), static_mv=(0.0, 0.0), opening_mv=None, on=(2, 3), first=(2,),
              busy_missing=None, ready_low_frame=None, **timing):
    """The bench's three frames, clean unless told otherwise.

    settling_uv and static_mv are (channel 2, channel 3) errors in the judged reads, the static
    ones also in the reference reads. opening_mv maps a channel to a miss of its judged opening.
    """
    times, slots = schedule(**timing)
    time = np.arange(round(times["stop"] / STEP) + 1) * STEP

    # Edges are placed half a step early, so every step lands on a sample and no
    # rounding of the time grid moves an edge by one sample.
    def after(t):
        return time >= t - STEP / 2

    def during(start, stop):
        return after(start) & ~after(stop)

    table = {
        "time": time,
        "vsupply": np.full_like(time, VDD),
        "isupply": np.full_like(time, ACTIVE_CURRENT),
        "busy": np.zeros_like(time),
        "overrun": np.zeros_like(time),
        "ready": np.zeros_like(time),
    }
    table["isupply"][during(times["standby"], times["wake"])] = STANDBY_CURRENT

    # power-up, standby and wake-up
    table["ready"][during(POWER_UP, times["standby"]) | after(times["ready"])] = VDD
    for k in range(1, modes.CHANNELS + 1):
        table[f"vin{k}"] = np.full_like(time, INPUTS[k])
        table[f"en{k}"] = np.zeros_like(time)
        table[f"on{k}"] = np.zeros_like(time)
        table[f"first{k}"] = np.zeros_like(time)
        table[f"on{k}"][time < times["standby"]] = VDD
        if k in on:
            table[f"on{k}"][after(times["wake"])] = VDD
        if k in first:
            table[f"first{k}"][after(times["wake"])] = VDD
    table["first1"][time < times["standby"]] = VDD

    # frames, each slot moving the load to its input
    differential = np.zeros_like(time)
    starts = [times["full"], times["judged"], times["reference"]]
    for f, (start, (edges, end)) in enumerate(zip(starts, slots)):
        if f != busy_missing:
            table["busy"][during(start, end)] = VDD
        if f == ready_low_frame:
            table["ready"][during(start - 50e-9, start + 50e-9)] = 0.0
        for k, (rise, fall) in edges.items():
            table[f"en{k}"][during(rise, fall)] = VDD
            target = INPUTS[k]
            if f != modes.FULL and k in (2, 3):
                target += static_mv[k - 2] * 1e-3
            if f == modes.JUDGED and k in (2, 3):
                target += settling_uv[k - 2] * 1e-6
            differential[after(rise + SETTLE)] = target

    # The miss is placed in the 5 ns before the judged slot opens, which covers
    # the opening read 1 ns ahead but not the previous slot's read.
    for k, miss in (opening_mv or {}).items():
        rise = slots[modes.JUDGED][0][k][0]
        differential[during(rise - 5e-9, rise)] += miss * 1e-3

    table["outp"] = differential / 2
    table["outn"] = -differential / 2
    return table


def write_table(table, path):
    names = ["time"] + [name for name in table if name != "time"]
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


# clean run and known figures

def test_clean_run_reads_no_error():
    figures, reads, inputs = modes.analyse(synthetic())
    assert figures["err_ch2_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["err_ch3_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["static_err_mv"] == pytest.approx(0, abs=1e-6)
    assert reads[modes.JUDGED, 1] == pytest.approx(0.5, rel=1e-9)
    assert inputs[modes.JUDGED, 2] == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("settling_uv", [(250.0, 15.0), (15.0, 250.0), (-250.0, 15.0), (15.0, -250.0)])
def test_settling_error_is_read_per_channel(settling_uv):
    figures, _, _ = modes.analyse(synthetic(settling_uv=settling_uv))
    assert figures["err_ch2_uv"] == pytest.approx(abs(settling_uv[0]), rel=1e-6)
    assert figures["err_ch3_uv"] == pytest.approx(abs(settling_uv[1]), rel=1e-6)


@pytest.mark.parametrize("static_mv", [(3.0, 1.0), (1.0, 3.0), (-2.5, 0.5), (0.5, -2.5)])
def test_static_error_is_the_worst_judged_channel(static_mv):
    figures, _, _ = modes.analyse(synthetic(static_mv=static_mv))
    assert figures["static_err_mv"] == pytest.approx(max(abs(e) for e in static_mv), rel=1e-6)
    assert figures["err_ch2_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["err_ch3_uv"] == pytest.approx(0, abs=1e-3)


def test_reads_outside_the_judged_frame_are_not_counted():
    # Channels 1 to 3 of the four-channel frame read 40 mV high. Channel 4's
    # slot is left clean because its load is where the judged frame opens.
    table = synthetic()
    times, slots = schedule()
    fourth = slots[modes.FULL][0][4][0] + SETTLE
    early = table["time"] < fourth - STEP / 2
    table["outp"] = table["outp"].copy()
    table["outp"][early] += 40e-3
    figures, _, _ = modes.analyse(table)
    assert figures["static_err_mv"] == pytest.approx(0, abs=1e-6)


def test_read_is_two_nanoseconds_after_the_enable_falls():
    table = synthetic()
    time = table["time"]
    times, _ = schedule()
    fall = crossings(time, table["en2"], VDD / 2, -1)
    fall = fall[fall > times["judged"]][0]
    # A 1 mV/ns ramp after channel 2's judged slot tells a 2 ns read from a 1 ns
    # or 4 ns one. It stops after 5 ns to keep channel 3's opening clean.
    ramp = (time > fall) & (time < fall + 5e-9)
    table["outp"] = table["outp"].copy()
    table["outp"][ramp] += (time[ramp] - fall) * 1e6
    figures, _, _ = modes.analyse(table)
    assert figures["err_ch2_uv"] == pytest.approx(2000, rel=0.05)


@pytest.mark.parametrize("wake", [600e-9, 1e-6, 1.5e-6])
def test_wake_time_runs_from_the_end_of_standby_to_ready(wake):
    figures, _, _ = modes.analyse(synthetic(wake=wake))
    assert figures["wake_ns"] == pytest.approx(wake * 1e9, abs=0.2)


def test_standby_power_is_supply_times_current():
    figures, _, _ = modes.analyse(synthetic())
    assert figures["standby_uw"] == pytest.approx(VDD * STANDBY_CURRENT * 1e6, rel=1e-6)


def test_standby_power_is_taken_over_the_second_half():
    # 20 uA for the first 700 ns of standby and 5 uA after, so the second half
    # averages 11 uA and the whole of standby 15.5 uA.
    table = synthetic()
    times, _ = schedule()
    time = table["time"]
    decay = (time >= times["standby"] - STEP / 2) & (time < times["standby"] + 700e-9 - STEP / 2)
    table["isupply"] = table["isupply"].copy()
    table["isupply"][decay] = 20e-6
    figures, _, _ = modes.analyse(table)
    assert figures["standby_uw"] == pytest.approx(VDD * 11e-6 * 1e6, rel=1e-3)


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "modes.dat"
    write_table(synthetic(settling_uv=(120.0, 0.0)), path)
    assert modes.main(["modes", str(path)]) == 0
    out = capsys.readouterr().out
    assert "err_ch2_uv = 120" in out
    assert "wake_ns = " in out


# frame and control checks

@pytest.mark.parametrize("channel", [2, 3])
@pytest.mark.parametrize("extension", [0.0, 300e-9, 395e-9, 405e-9, 800e-9])
def test_reference_slot_must_last_400_ns_longer(channel, extension):
    with pytest.raises(modes.ModesError, match=f"channel {channel}'s reference slot"):
        modes.analyse(synthetic(extension={channel: extension}))


@pytest.mark.parametrize("channel", [2, 3])
def test_reference_slot_401_ns_longer_passes(channel):
    modes.analyse(synthetic(extension={channel: 401e-9}))


def test_overrun_fails():
    table = synthetic()
    table["overrun"][-10:] = VDD
    with pytest.raises(modes.ModesError, match="overrun"):
        modes.analyse(table)


@pytest.mark.parametrize("frame", [modes.FULL, modes.JUDGED, modes.REFERENCE])
def test_missing_busy_pulse_fails(frame):
    with pytest.raises(modes.ModesError, match="busy pulsed 2 times"):
        modes.analyse(synthetic(busy_missing=frame))


@pytest.mark.parametrize("frame", [modes.FULL, modes.JUDGED, modes.REFERENCE])
def test_frame_started_with_ready_low_fails(frame):
    with pytest.raises(modes.ModesError, match="ready low"):
        modes.analyse(synthetic(ready_low_frame=frame))


@pytest.mark.parametrize("lead", [26e-9, 60e-9])
def test_judged_frame_long_after_ready_fails(lead):
    with pytest.raises(modes.ModesError, match="after ready rose"):
        modes.analyse(synthetic(ready_lead=lead))


@pytest.mark.parametrize("lead", [10e-9, 20e-9, 24e-9])
def test_judged_frame_within_25_ns_of_ready_passes(lead):
    modes.analyse(synthetic(ready_lead=lead))


def test_ready_that_never_fell_fails():
    table = synthetic()
    table["ready"] = np.where(table["time"] > POWER_UP, VDD, 0.0)
    with pytest.raises(modes.ModesError, match="ready did not rise once"):
        modes.analyse(table)


def test_no_standby_between_the_frames_fails():
    with pytest.raises(modes.ModesError, match="never went to standby"):
        modes.analyse(synthetic(standby=0.0))


@pytest.mark.parametrize("standby", [300e-9, 850e-9])
def test_short_standby_fails(standby):
    with pytest.raises(modes.ModesError, match="standby lasted"):
        modes.analyse(synthetic(standby=standby))


def test_standby_of_950_ns_passes():
    figures, _, _ = modes.analyse(synthetic(standby=950e-9))
    assert figures["wake_ns"] == pytest.approx(1000, abs=0.2)


@pytest.mark.parametrize(
    "on, first",
    [
        ((2, 3), (3,)),
        ((2, 3), ()),
        ((2, 3), (2, 3)),
        ((2, 3), (1,)),
        ((1, 2, 3), (2,)),
        ((2, 3, 4), (2,)),
        ((1, 2, 3, 4), (2,)),
        ((2,), (2,)),
    ],
)
def test_judged_frame_must_run_channels_2_and_3(on, first):
    with pytest.raises(modes.ModesError, match="frame 2 ran with on"):
        modes.analyse(synthetic(on=on, first=first))


def test_reference_frame_must_run_channels_2_and_3():
    table = synthetic()
    times, _ = schedule()
    table["on1"] = table["on1"].copy()
    table["on1"][table["time"] > times["reference"] - 100e-9] = VDD
    with pytest.raises(modes.ModesError, match="frame 3 ran with on"):
        modes.analyse(table)


@pytest.mark.parametrize("order, channel", [((1, 2, 3), 1), ((2, 3, 4), 4)])
def test_disabled_channel_read_in_the_judged_frame_fails(order, channel):
    with pytest.raises(modes.ModesError, match=f"channel {channel} was read in frame 2"):
        modes.analyse(synthetic(judged_order=order))


def test_channels_read_in_the_wrong_order_fail():
    with pytest.raises(modes.ModesError, match=r"frame 2 read its channels in the order \[3, 2\]"):
        modes.analyse(synthetic(judged_order=(3, 2)))


@pytest.mark.parametrize("channel", [2, 3])
@pytest.mark.parametrize("miss_mv", [6.0, -6.0])
def test_judged_opening_six_millivolts_off_fails(channel, miss_mv):
    with pytest.raises(modes.ModesError, match=f"channel {channel}'s judged slot opened 6.00 mV"):
        modes.analyse(synthetic(opening_mv={channel: miss_mv}))


@pytest.mark.parametrize("channel", [2, 3])
@pytest.mark.parametrize("miss_mv", [4.0, -4.0])
def test_judged_opening_four_millivolts_off_passes(channel, miss_mv):
    figures, _, _ = modes.analyse(synthetic(opening_mv={channel: miss_mv}))
    assert figures["err_ch2_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["err_ch3_uv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("name", ["first3", "on2", "ready", "isupply", "en4"])
def test_missing_column_fails(name):
    table = synthetic()
    del table[name]
    with pytest.raises(modes.ModesError, match=f"columns missing: {name}"):
        modes.analyse(table)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert modes.main(["modes", str(tmp_path / "absent.dat")]) == 1
    assert "modes:" in capsys.readouterr().err
