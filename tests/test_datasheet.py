"""Datasheet generator: row figures, plain failures, the timing table and the model's settling curve"""

import json

import numpy as np
import pytest

from samux4 import datasheet, model
from samux4.datasheet import DatasheetError, Value

CORNERS = {"tt": {}, "ss_cold": {}, "ss_hot": {}, "ff_hot": {}}
ROW = {"name": "settling_ch1", "figure": "frame.err_ch1_uv", "max": 250, "unit": "uV",
       "about": "channel 1 read through the mux"}


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def test_row_gives_least_typical_and_greatest():
    values = {"settling_ch1": [Value(c, v) for c, v in zip(CORNERS, (0.447, 10.4, 34.9, 0.357))]}
    found = cells(datasheet.row_line("samux4", ROW, values, CORNERS, set(), "abc1234"))
    assert found[3:6] == ["0.357", "0.447", "34.9"]
    assert found[-2:] == ["frame at abc1234", "met"]
    assert "" not in found


def test_row_missing_a_corner_fails_with_its_name():
    values = {"settling_ch1": [Value("tt", 0.447)]}
    with pytest.raises(DatasheetError, match="settling_ch1 at ss_cold, ss_hot, ff_hot"):
        datasheet.row_line("samux4", ROW, values, CORNERS, set(), "abc1234")


def test_pending_row_stays_and_is_not_met():
    row = dict(ROW, max=1)
    values = {"settling_ch1": [Value(c, 2.0) for c in CORNERS]}
    found = cells(datasheet.row_line("samux4", row, values, CORNERS, {("samux4", "settling_ch1")}, "abc1234"))
    assert found[-1] == "not met, pending"
    empty = cells(datasheet.row_line("samux4", row, {}, CORNERS, {("samux4", "settling_ch1")}, "abc1234"))
    assert empty[3:6] == ["no figure in the run"] * 3


def test_sample_rows_give_their_worst_and_statistic():
    worst = {"name": "mismatch_ch1", "figure": "mismatch.err_ch1_uv", "max": 250, "samples": 3,
             "corners": ["ss_cold"]}
    values = {"mismatch_ch1": [Value(f"ss_cold sample {n}", v) for n, v in ((1, 5.0), (2, 22.4), (3, 9.0))]}
    found = cells(datasheet.row_line("samux4", worst, values, CORNERS, set(), "abc1234"))
    assert found[2:6] == ["ss_cold, 3 samples", "5 (best of 3)", "not judged at tt", "22.4 (worst of 3)"]

    spread = {"name": "bank_mismatch_ch1", "figure": "mismatch.bank_err_ch1_pct", "max": 7, "samples": 30,
              "statistic": "3sigma", "corners": ["ss_cold"]}
    where = "ss_cold, 3sigma of 30 samples"
    values = {"bank_mismatch_ch1": [Value(where, -2.5), Value(where, 2.76)]}
    found = cells(datasheet.row_line("samux4", spread, values, CORNERS, set(), "abc1234"))
    assert found[3] == "-2.5 (mean - 3 sigma)"
    assert found[5] == "2.76 (mean + 3 sigma)"


def test_conditions_keep_the_table_whole():
    row = dict(ROW, about="worst |read - input|", at={"temp": 85})
    found = datasheet.row_line("samux4", row, {"settling_ch1": [Value(f"{c} temp=85", 1.0) for c in CORNERS]},
                               CORNERS, set(), "abc1234")
    assert "worst \\|read - input\\| (at 85 C at every corner)" in found
    assert len(cells(found.replace("\\|", ""))) == 11


def test_missing_run_folder_exits_with_a_plain_message(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path / "none")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: ")
    assert "Traceback" not in error


def test_values_without_a_column_fail(tmp_path):
    folder = tmp_path / "samux4" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,value\nnoise,1\n")
    with pytest.raises(DatasheetError, match="no column where"):
        datasheet.read_values(tmp_path, "samux4")


def test_timing_deck_writes_every_signal_of_the_diagram():
    deck = (datasheet.ROOT / "bench" / "seq_tb.spice").read_text()
    words = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()
    assert words[1] == "timing.dat"
    assert words[2:] == datasheet.TIMING_SIGNALS


def write_timing(path, edges):
    """A timing table at 0.1 ns with a 10 ns clock rising at 5 ns, and each signal high in its spans"""
    time = np.arange(0, 2200e-9, 0.1e-9)
    columns = {"clk": np.where((time % 10e-9) >= 5e-9, 1.8, 0.0)}
    for name in datasheet.TIMING_SIGNALS[1:]:
        high = np.zeros_like(time, dtype=bool)
        for start, stop in edges.get(name, []):
            high |= (time >= start) & (time < stop)
        columns[name] = np.where(high, 1.8, 0.0)
    with open(path, "w") as table:
        table.write(" ".join(["time"] + datasheet.TIMING_SIGNALS) + "\n")
        np.savetxt(table, np.column_stack([time] + [columns[n] for n in datasheet.TIMING_SIGNALS]))


def test_timing_edges_count_from_the_clock_edge_that_samples_convert(tmp_path):
    folder = tmp_path / "samux4" / "spec" / "seq_tb" / "tt"
    folder.mkdir(parents=True)
    write_timing(folder / "timing.dat", {"busy": [(95.5e-9, 485.5e-9), (1095.5e-9, 1485.5e-9)] + PAIR_BUSY,
                                         "convert": [(85.5e-9, 105.5e-9), (1085.5e-9, 1105.5e-9)],
                                         "sel2": [(195.5e-9, 285.5e-9)] + PAIR_SEL2, "sel3": PAIR_SEL3})
    timing = datasheet.read_timing(tmp_path)
    assert timing.zero == pytest.approx(95e-9, abs=0.1e-9)
    assert timing.period == pytest.approx(10e-9, abs=0.01e-9)
    rows = {cells(line)[0]: cells(line)[1:] for line in datasheet.timing_lines(timing)[2:]}
    assert [float(x) for x in rows["convert"]] == pytest.approx([-9.5, 10.5], abs=0.06)
    assert [float(x) for x in rows["sel2"]] == pytest.approx([100.5, 190.5], abs=0.06)
    assert rows["trk"] == ["stays", "stays"]


# a last frame of channels 2 and 3 from 1795 ns, one slot each
PAIR_BUSY = [(1795.5e-9, 1985.5e-9)]
PAIR_SEL2 = [(1795.5e-9, 1885.5e-9)]
PAIR_SEL3 = [(1895.5e-9, 1985.5e-9)]


def test_two_channel_frame_counts_from_its_own_convert(tmp_path):
    folder = tmp_path / "samux4" / "spec" / "seq_tb" / "tt"
    folder.mkdir(parents=True)
    write_timing(folder / "timing.dat", {"busy": [(95.5e-9, 485.5e-9), (1095.5e-9, 1485.5e-9)] + PAIR_BUSY,
                                         "sel2": PAIR_SEL2, "sel3": PAIR_SEL3})
    timing = datasheet.read_timing(tmp_path)
    assert timing.pair == pytest.approx(1795e-9, abs=0.1e-9)
    lines = datasheet.timing_lines(timing, timing.pair, datasheet.PAIR_CYCLES)
    rows = {cells(line)[0]: cells(line)[1:] for line in lines[2:]}
    # one sample of the 0.1 ns grid either way, which rounding moves at this time
    assert [float(x) for x in rows["sel2"]] == pytest.approx([0.5, 90.5], abs=0.11)
    assert [float(x) for x in rows["sel3"]] == pytest.approx([100.5, 190.5], abs=0.11)
    assert rows["sel1"] == ["stays", "stays"]


def test_last_frame_reading_other_channels_fails(tmp_path):
    folder = tmp_path / "samux4" / "spec" / "seq_tb" / "tt"
    folder.mkdir(parents=True)
    write_timing(folder / "timing.dat", {"busy": [(95.5e-9, 485.5e-9), (1095.5e-9, 1485.5e-9)] + PAIR_BUSY,
                                         "sel1": PAIR_SEL2, "sel3": PAIR_SEL3})
    with pytest.raises(DatasheetError, match="sel1, sel3, not sel2 and sel3"):
        datasheet.read_timing(tmp_path)


def test_timing_without_a_second_frame_fails(tmp_path):
    folder = tmp_path / "samux4" / "spec" / "seq_tb" / "tt"
    folder.mkdir(parents=True)
    write_timing(folder / "timing.dat", {"busy": [(95.5e-9, 485.5e-9)]})
    with pytest.raises(DatasheetError, match="no whole frame"):
        datasheet.read_timing(tmp_path)


def model_json(droop_uv=0.3):
    ota = {"transconductance": 0.4e-3, "current_max": 30e-6, "input_capacitance": 0.1e-12,
           "output_capacitance": 0.05e-12}
    data = {
        "slice": {"sampling": 3e-12, "sum": 0.1e-12, "output": 2e-12, "bottom": 0.2e-12},
        "mux": {"resistance_top": 500.0, "resistance_bottom": 300.0, "c_sha": 10e-15, "c_load": 0.2e-12,
                "c_converter": 1.1e-12},
        "wires": {"out": 50e-15, "hold": 15e-15},
        "design_ratio": {"1": 14.0, "2": 9.0, "3": 9.0, "4": 9.0},
        "ota": {"1": {"14": dict(ota, ratio=14)}, "4": {"9": dict(ota, ratio=9, current_max=20e-6)}},
        "windows": {"1": {"connect": 0.4e-9, "disconnect": 60e-9},
                    **{str(c): {"connect": 0.0, "disconnect": 62e-9} for c in (2, 3, 4)}},
        "droop_uv": droop_uv,
    }
    return data


def test_model_curve_ends_at_the_read_from_the_enable(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MODEL_POINTS", 4)
    data = model_json()
    folder = tmp_path / "samux4" / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(data))
    run = datasheet.ModelRun(tmp_path, "ss_hot")
    data["parts"] = {}
    for channel in datasheet.CHANNELS:
        slice_, ota = run.design(channel)
        parts = model.settling_parts(slice_, ota, channel, run.window(channel), droop=0.3e-6)
        data["parts"][str(channel)] = {k: float(v) for k, v in parts.items()}
    (folder / "model.json").write_text(json.dumps(data))
    run = datasheet.ModelRun(tmp_path, "ss_hot")

    curves = datasheet.model_settling(run)
    for channel in datasheet.CHANNELS:
        times, errors, length, read = curves[channel]
        window = run.window(channel)
        assert length == pytest.approx(window.disconnect - window.connect)
        assert times[-2] == pytest.approx(length)
        assert errors[-2] == pytest.approx(read, rel=1e-6)


def test_model_without_a_field_fails_with_its_path(tmp_path):
    data = model_json()
    del data["windows"]["3"]
    folder = tmp_path / "samux4" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="has no windows/3"):
        datasheet.ModelRun(tmp_path, "tt").window(3)
