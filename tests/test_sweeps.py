import os

import pytest

from sweeps import crossed_table, vga_offset_doc
from sweeps.results import ResultError, config_rows, read_table, read_values, verdict

VALUES = """row,where,value,unit,netlist
bias_startup,ss_m40_1v62_rclow,149.8,ns,schematic
span_reference_error,ss_m40_1v62_rclow,0.3665,dB,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up | at most 500 | 149.8 | ns | ss_m40_1v62_rclow | 149.8 | 149.8 | met on the schematic |
| Span error | at least -0.3, at most 0.3 | 0.3665 | dB | ss_m40_1v62_rclow | 0.3665 | 0.3665 | missed on the schematic |
"""

CONFIG = """include = "limits.toml"
[[corner]]
name = "ss_m40_1v62_rclow"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
[[spec]]
name = "span_reference_error"
figure = "bias.span_error_db"
min = -0.3
max = 0.3
unit = "dB"
about = "Span error"
"""

LIMITS = """[[spec]]
name = "bias_startup"
figure = "bias.startup_ns"
max = 500
about = "Bias start-up"
[[spec]]
name = "threshold_error"
figure = "bias.error_mv"
max = 20
samples = 30
about = "Mismatch row"
[[spec]]
name = "gain_step"
figure = "vga_ac.step_error_db"
max = 0.5
about = "Gain step"
"""


def _run(folder, bench, corner, values=VALUES, table=TABLE):
    run = folder / f"{bench}.{corner}" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text(values)
    (run / "table.md").write_text(table)
    (folder / f"{bench}.{corner}.time").write_text("90.0 6.0 97.0\n")


def _config(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path / "crossed.toml"


def test_values_and_table_are_read(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    values = read_values(tmp_path / "values.csv")
    assert [line["row"] for line in values] == ["bias_startup", "span_reference_error"]
    assert values[1]["value"] == pytest.approx(0.3665)
    table = read_table(tmp_path / "table.md")
    assert table["Span error"]["Limit"] == "at least -0.3, at most 0.3"
    assert verdict(table["Bias start-up"]["Status"]) == "met"
    assert verdict(table["Span error"]["Status"]) == "missed"
    assert verdict("measured on the schematic (stretch)") == "measured on the schematic (stretch)"


@pytest.mark.parametrize("name, text", [
    ("values.csv", "row,where,value,unit,netlist\nbias_startup,tt,nan?,ns,schematic\n"),
    ("values.csv", "name,value\nbias_startup,1\n"),
    ("table.md", "| Row | Limit | Status |\n|---|---|---|\n| A | at most 1 |\n"),
    ("table.md", "no table here\n"),
])
def test_garbled_results_fail(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    with pytest.raises(ResultError):
        (read_values if name == "values.csv" else read_table)(tmp_path / name)


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(ResultError):
        read_table(tmp_path / "table.md")


def test_rows_follow_the_include(tmp_path):
    rows = config_rows(_config(tmp_path), tmp_path)
    assert set(rows) == {"span_reference_error", "bias_startup", "threshold_error", "gain_step"}


def test_crossed_table_judges_each_row_and_records_a_failed_run(tmp_path):
    config = _config(tmp_path)
    folder = tmp_path / "crossed"
    _run(folder, "bias", "ss_m40_1v62_rclow")
    doc = tmp_path / "crossed.md"
    status = crossed_table.main([str(folder), str(doc), "--config", str(config), "--root", str(tmp_path), "--benches", "bias", "vga_ac",
                                 "--corners", "ss_m40_1v62_rclow"])
    text = doc.read_text()
    assert status == 1
    assert "| ss_m40_1v62_rclow | bias | bias_startup | bias.startup_ns | 149.8 | ns | at most 500 | met |" in text
    assert "| span_reference_error | bias.span_error_db | 0.3665 | dB | at least -0.3, at most 0.3 | missed |" in text
    assert "threshold_error" not in text
    assert "| ss_m40_1v62_rclow | bias | 1.6 | 1 of 2 rows missed or not measured |" in text
    assert "| ss_m40_1v62_rclow | vga_ac |  | no result" in text
    assert "left out of this run" not in text


def test_crossed_table_names_the_benches_left_out(tmp_path):
    config = _config(tmp_path)
    folder = tmp_path / "crossed"
    _run(folder, "bias", "ss_m40_1v62_rclow")
    doc = tmp_path / "crossed.md"
    crossed_table.main([str(folder), str(doc), "--config", str(config), "--root", str(tmp_path), "--benches", "bias",
                        "--corners", "ss_m40_1v62_rclow", "--not-run", "thresholds"])
    assert "left out of this run, and their rows are not judged here: thresholds." in doc.read_text()


def test_crossed_table_marks_a_row_without_a_value(tmp_path):
    config = _config(tmp_path)
    folder = tmp_path / "crossed"
    _run(folder, "bias", "ss_m40_1v62_rclow", values=VALUES.splitlines(True)[0] + VALUES.splitlines(True)[1])
    doc = tmp_path / "crossed.md"
    assert crossed_table.main([str(folder), str(doc), "--config", str(config), "--root", str(tmp_path), "--benches", "bias",
                               "--corners", "ss_m40_1v62_rclow"]) == 1
    assert "| span_reference_error | bias.span_error_db |  | dB | at least -0.3, at most 0.3 | not measured |" \
        in doc.read_text()


def test_crossed_table_needs_its_corners(tmp_path):
    with pytest.raises(ResultError):
        crossed_table.main([str(tmp_path), str(tmp_path / "d.md"), "--config", str(_config(tmp_path)), "--root", str(tmp_path),
                            "--benches", "bias", "--corners", "tt"])


@pytest.mark.parametrize("sigma, mean, gain, left", [(5.0, -3.0, 4.0, 5.0), (7.0, 3.0, 4.0, -3.0), (5.0, 3.0, 1.0, 20.0)])
def test_dac_coverage(sigma, mean, gain, left):
    found = vga_offset_doc.coverage(sigma, mean, 45.0, gain)
    assert found["need_mv"] == pytest.approx(4 * sigma + 5 * gain)
    assert found["left_mv"] == pytest.approx(left)
    assert found["left_mean_mv"] == pytest.approx(left - 3.0)


def test_dac_coverage_rejects_nonsense():
    for sigma, range_mv, gain in ((-1.0, 45.0, 4.0), (5.0, 0.0, 4.0), (5.0, 45.0, 0.0)):
        with pytest.raises(ValueError):
            vga_offset_doc.coverage(sigma, 0.0, range_mv, gain)


OFFSET = """row,where,value,unit,netlist
vga_stage1_offset_sigma,"tt, sigma of 30 samples",5.5,mV,schematic
vga_stage1_offset_sigma_c0,"tt, sigma of 30 samples",2.0,mV,schematic
vga_output_offset_sigma_c0,"tt, sigma of 30 samples",2.5,mV,schematic
vga_output_offset_sigma_c6,"tt, sigma of 30 samples",6.0,mV,schematic
vga_output_offset_sigma_c12,"tt, sigma of 30 samples",20.0,mV,schematic
vga_stage1_offset_mean,"tt, mean of 30 samples",-1.0,mV,schematic
vga_stage1_offset_mean_c0,"tt, mean of 30 samples",0.5,mV,schematic
"""


def _folder(path, text):
    (path / "spec").mkdir(parents=True)
    (path / "spec" / "values.csv").write_text(text)
    return path


def test_offset_doc_sets_the_spread_against_the_range(tmp_path):
    offset = _folder(tmp_path / "offset", OFFSET)
    ac = _folder(tmp_path / "vga_ac", "row,where,value,unit,netlist\noffset_dac_range,tt,58.0,mV,schematic\n")
    assert vga_offset_doc.main([str(offset), str(ac), str(tmp_path / "doc.md")]) == 0
    text = (tmp_path / "doc.md").read_text()
    assert "| stage-1 output (out1p - out1n) | 6 | 5.50 |" in text
    assert "| VGA output (OUTP - OUTN) | 12 | 20.00 |" in text
    assert "| 0 | 0 dB | 13.0 | 45.0 | 13.5 | 44.5 |" in text
    assert "| 6 | 12 dB | 42.0 | 16.0 | 43.0 | 15.0 |" in text
    assert "The measured range covers" in text


def test_offset_doc_records_a_failed_run(tmp_path):
    offset = tmp_path / "offset"
    (tmp_path / "offset.log").write_text("ngspice stopped: singular matrix\n")
    ac = _folder(tmp_path / "vga_ac", "row,where,value,unit,netlist\noffset_dac_range,tt,58.0,mV,schematic\n")
    assert vga_offset_doc.main([str(offset), str(ac), str(tmp_path / "doc.md")]) == 1
    text = (tmp_path / "doc.md").read_text()
    assert "The mismatch run failed" in text and "singular matrix" in text
    assert "Needed" not in text


# ----------------------------------------------------------------------------
# Run times
# ----------------------------------------------------------------------------
from sweeps.run_times import TimeError, bench_times, table  # noqa: E402


def _timed_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_run_times_per_bench(tmp_path):
    _timed_run(tmp_path / "channel" / "tt", 1000, 1000 + 600)
    _timed_run(tmp_path / "channel" / "ss_cold", 1000, 1000 + 1200)
    _timed_run(tmp_path / "bias" / "tt", 5000, 5000 + 30)
    found = bench_times(tmp_path)
    assert found["channel"] == {"ss_cold": 20.0, "tt": 10.0}
    assert found["bias"] == {"tt": 0.5}
    text = table(found)
    assert "| channel | 2 | 10.0 | 20.0 | 30 |" in text
    assert "| all | 3 | | | 30 |" in text


def test_run_times_reject_a_missing_log_or_reversed_times(tmp_path):
    _timed_run(tmp_path / "one" / "tt", 2000, 1000)
    with pytest.raises(TimeError):
        bench_times(tmp_path)
    broken = tmp_path / "two"
    (broken / "tt").mkdir(parents=True)
    (broken / "tt" / "run.log").write_text("")
    with pytest.raises(TimeError):
        bench_times(broken)
    with pytest.raises(TimeError):
        bench_times(tmp_path / "empty_missing")
