"""Tests of the crossings table (docs/crossings_table.py) on own cases in tests/cases/crossings/."""
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "docs", "crossings_table.py")
CASES = os.path.join(HERE, "cases", "crossings")


def run(folder, *corners):
    return subprocess.run([sys.executable, SCRIPT, folder, "abc1234", *corners], capture_output=True, text=True)


def row(text, name):
    return next(line for line in text.split("\n") if line.startswith(f"| {name} |"))


def test_known_values_in_corner_order():
    done = run(CASES, "xa", "xb")
    assert done.returncode == 0, done.stderr
    assert "`abc1234`" in done.stdout
    assert row(done.stdout, "Input resistance") == "| Input resistance | at most 1000 | Ohm | 812.5 | 640 |"
    # a missed row is marked with signoff's status; a met one is not
    assert row(done.stdout, "Start-up") == "| Start-up | at most 30 | us | 31.2 **missed on the schematic** | 12.0 |"
    assert row(done.stdout, "sat_margin_min_mv") == "| sat_margin_min_mv | 41.5 | -5.25 |"
    # a figure one corner did not print says so, it is never a zero
    assert row(done.stdout, "pm_local_deg") == "| pm_local_deg | 47.1 | not printed |"


def test_columns_follow_the_corners_given():
    done = run(CASES, "xb", "xa")
    assert done.returncode == 0, done.stderr
    assert row(done.stdout, "Input resistance") == "| Input resistance | at most 1000 | Ohm | 640 | 812.5 |"


def test_missing_corner_fails(tmp_path):
    done = run(CASES, "xa", "xc")
    assert done.returncode == 1 and "xc" in done.stderr


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    table = folder / "xb" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 12.0 | us |", "| 12.0 |"))
    done = run(str(folder), "xa", "xb")
    assert done.returncode == 1 and "cells" in done.stderr


def test_not_a_table_fails(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    (folder / "xa" / "spec" / "table.md").write_text("SIGNOFF ERROR\n")
    done = run(str(folder), "xa", "xb")
    assert done.returncode == 1 and "not a signoff table" in done.stderr
