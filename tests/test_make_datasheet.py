"""Tests of the datasheet writer (docs/make_datasheet.py): it quotes, and fails on what is missing."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "docs"))
import make_datasheet  # noqa: E402


def test_printed_reads_a_bench_log(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis\nbw_hi_mhz = 3.66e+01\npeaking_hi_db = -0.5\n"
                                    "gain_mid_db         =  1.196381e+01\nx = 1 2\ny = nan\n")
    (folder / "post.log").write_text("pm_local_deg = 48.0\n")
    got = make_datasheet.printed(str(tmp_path), "ac", "tt")
    assert got == {"bw_hi_mhz": 36.6, "peaking_hi_db": -0.5, "gain_mid_db": 11.96381, "pm_local_deg": 48.0}


def test_missing_log_and_empty_log_fail(tmp_path):
    with pytest.raises(make_datasheet.Garbled):
        make_datasheet.printed(str(tmp_path), "ac", "tt")
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("nothing printed\n")
    with pytest.raises(make_datasheet.Garbled):
        make_datasheet.printed(str(tmp_path), "ac", "tt")


def test_values_and_garbled_values(tmp_path):
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrin,tt,610.1,Ohm,schematic\nrin,fs,734,Ohm,schematic\n")
    assert make_datasheet.values(str(tmp_path)) == {"rin": {"tt": 610.1, "fs": 734.0}}
    path.write_text("row,where,value,unit,netlist\nrin,tt,n/a,Ohm,schematic\n")
    with pytest.raises(make_datasheet.Garbled):
        make_datasheet.values(str(tmp_path))


def test_row_quotes_signoff_cells_and_the_tt_value():
    spec = {"figure": "ac.rin_max_ohm", "max": 1000, "unit": "Ohm", "about": "Input resistance"}
    judged = {"Input resistance": ["Input resistance", "at most 1000", "734", "Ohm", "fs", "573", "734", "met"]}
    line = make_datasheet.row_line("rin", spec, judged, {"tt": 610.1, "fs": 734.0})
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[0] == "rin" and cells[2] == "573" and cells[3] == "610.1" and cells[4] == "734"
    assert cells[5] == "734 (fs)" and cells[8] == "met" and cells[9] == "E"
    with pytest.raises(make_datasheet.Garbled):
        make_datasheet.row_line("rin", dict(spec, about="other"), judged, {})
