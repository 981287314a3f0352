"""Tests of the noise contributor post-processor (benches/post/noise_top.py) on own cases."""
import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import noise_top  # noqa: E402

CASE = os.path.join(HERE, "cases", "noise_two_r.sp")
KT4 = 4 * 1.380649e-23 * 300.15


def run_case(folder, ra, rb):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    out = os.path.join(folder, "noise_spectra.raw")
    deck = open(CASE).read().replace(".param ra=1k rb=4k", f".param ra={ra} rb={rb}").replace("$outfile", out)
    path = os.path.join(folder, "case.sp")
    open(path, "w").write(deck)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line and not line.startswith("*")}


@pytest.mark.parametrize("ra,rb", [(1e3, 4e3), (4e3, 1e3)])
def test_two_resistors_both_orders(tmp_path, ra, rb):
    run_case(str(tmp_path), ra, rb)
    lines = noise_top.report(noise_top.read_raw(str(tmp_path / "noise_spectra.raw")))
    got = figures(lines)
    small, large = math.sqrt(KT4 / 4e3) * 1e12, math.sqrt(KT4 / 1e3) * 1e12
    assert abs(got["noise_top1_pa"] - large) < 0.01 * large
    assert abs(got["noise_top2_pa"] - small) < 0.01 * small
    assert abs(got["noise_rss_check_pa"] - math.hypot(small, large)) < 0.01 * large
    # the largest is named after the 1 kOhm resistor, whichever place it has
    top1 = [line for line in lines if line.startswith("* top 1:")][0]
    assert top1.endswith("r1" if ra < rb else "r2"), top1
    assert "noise_top3_pa" not in got


def test_missing_file_fails(tmp_path):
    assert noise_top.main(["noise_top.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "noise_spectra.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n0 1 2\n")
    assert noise_top.main(["noise_top.py", str(tmp_path)]) == 1


def test_cut_file_fails(tmp_path):
    out = run_case(str(tmp_path), 1e3, 4e3)
    text = open(out).read()
    open(out, "w").write(text[: len(text) * 2 // 3])
    assert noise_top.main(["noise_top.py", str(tmp_path)]) == 1
