import os
import shutil

import pytest
from matplotlib.image import imread

from jiaseg import datasheet
from jiaseg.datasheet import InputError

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "datasheet_run")


def copy_case(tmp_path):
    run = tmp_path / "datasheet_run"
    shutil.copytree(RUN, run)
    doc = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), doc)
    return run, doc


def generate(run, doc, images):
    return datasheet.main(["--curves", str(run), "--iq-temp", str(run),
                           "--values", str(run / "spec" / "values.csv"),
                           "--doc", str(doc), "--images", str(images)])


def test_known_curves():
    curves = datasheet.read_curves(RUN)
    assert sorted(curves) == [1, 2, 4]
    # steps come back by rising output, each as input, output, gain, drain efficiency, PAE
    assert curves[1] == [[-4.0, -4.0, 0.0, 1.0, 0.5], [0.0, 0.0, 0.0, 3.0, 1.0],
                         [4.0, 3.0, -1.0, 6.0, 3.0]]
    assert curves[4][-1] == [4.0, 11.0, 7.0, 14.0, 12.0]


def test_known_summary_and_iq():
    summary = datasheet.read_summary(RUN)
    assert summary[2] == [4.0, 9.0, 15.0, 12.0]
    assert datasheet.read_iq_temp(RUN) == [(-40.0, 10.0), (20.0, 11.0), (80.0, 12.5)]
    assert datasheet.read_trim_code(RUN) == 93


def test_known_values():
    rows = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"))
    assert [(row["row"], row["where"], row["value"], row["netlist"]) for row in rows] == [
        ("p1db", "tt", 14.25, "extracted"), ("de_p1db", "tt", 18.5, "extracted")]


def test_generator_fills_every_block_and_draws_both_plots(tmp_path):
    run, doc = copy_case(tmp_path)
    assert generate(run, doc, tmp_path / "images") == 0
    text = doc.read_text()
    assert "\nold\n" not in text
    assert "| p1db | tt | 14.25 | dBm | extracted |" in text
    assert "| 2 | 4.00 | 9.00 | 15.00 | 12.00 |" in text
    assert "| 80.0 | 12.50 |" in text
    assert "with code 93 held" in text
    assert "| ss_cold | 4 | 12.0 - j47.0 | -2.20 | 5.00 | -2.50 |" in text
    assert "| ff_cold | 2 | 15.0 - j49.0 | -2.40 | 2.00 | -2.40 |" in text
    assert text.count("written by jiaseg/datasheet.py") == 4
    height, width = imread(tmp_path / "images" / datasheet.CURVES_PNG).shape[:2]
    assert (width, height) == (800, 400)
    assert (tmp_path / "images" / datasheet.IQ_PNG).stat().st_size > 0


@pytest.mark.parametrize("name", [
    "spec/curves/tt/curves.csv",
    "spec/curves/tt/curves_summary.csv",
    "spec/iq_temp/tt/iq_temp.txt",
    "spec/iq_temp/tt/run.log",
    "spec/values.csv",
    "spec/stability/ff_hot/post.log",
])
def test_missing_input_fails_and_writes_nothing(tmp_path, name):
    run, doc = copy_case(tmp_path)
    before = doc.read_text()
    os.remove(run / name)
    assert generate(run, doc, tmp_path / "images") == 1
    assert doc.read_text() == before
    assert not (tmp_path / "images").exists()


@pytest.mark.parametrize("name, old, new", [
    ("spec/curves/tt/curves.csv", "4,0.000,8.000", "4,0.000,eight"),
    ("spec/curves/tt/curves.csv", "8.000,9.000,8.000", "8.000,9.000"),
    ("spec/curves/tt/curves.csv", "1,4.000,3.000,-1.000", "1,4.000,3.000,1.000"),
    ("spec/curves/tt/curves.csv", "2,6.000", "3,6.000"),
    ("spec/curves/tt/curves.csv", "segments,", "setting,"),
    ("spec/curves/tt/curves_summary.csv", "1,0.000,3.000,6.000,3.000\n", ""),
    ("spec/curves/tt/curves_summary.csv", "1,0.000,3.000,6.000,3.000", "1,0.000,none,6.000,3.000"),
    ("spec/iq_temp/tt/iq_temp.txt", "80 12.5", "10 12.5"),
    ("spec/iq_temp/tt/iq_temp.txt", "20 11", "20 nan"),
    ("spec/iq_temp/tt/iq_temp.txt", "temp_c", "temperature"),
    ("spec/iq_temp/tt/run.log", "trim_code = 93", "trim_code = 256"),
    ("spec/iq_temp/tt/run.log", "trim_code = 93\n", ""),
    ("spec/values.csv", "14.25", "-"),
    ("spec/stability/tt/post.log", "s22_db_two = -2.4000\n", ""),
    ("spec/stability/ss_hot/post.log", "zin_re_ohm_one = 13.0000", "zin_re_ohm_one = open"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    run, doc = copy_case(tmp_path)
    path = run / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert generate(run, doc, tmp_path / "images") == 1


def test_setting_short_of_compression_reads_not_reached(tmp_path):
    run, doc = copy_case(tmp_path)
    path = run / "spec/curves/tt/curves_summary.csv"
    path.write_text(path.read_text().replace("1,0.000,3.000,6.000,3.000", "1,0.000,none,none,none"))
    assert datasheet.read_summary(run)[1] == [0.0, None, None, None]
    assert generate(run, doc, tmp_path / "images") == 0
    assert "| 1 | 0.00 | not reached | | |" in doc.read_text()


def test_datasheet_without_a_block_fails(tmp_path):
    run, doc = copy_case(tmp_path)
    doc.write_text(doc.read_text().replace("<!-- iq_temp end -->\n", ""))
    assert generate(run, doc, tmp_path / "images") == 1


def test_run_without_the_bench_fails(tmp_path):
    with pytest.raises(InputError):
        datasheet.read_curves(str(tmp_path))
