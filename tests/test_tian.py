"""Tests of the Tian loop-gain post-processor (benches/post/tian.py) on own cases."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import tian  # noqa: E402

CASE = os.path.join(HERE, "cases", "tian_loop.sp")


def expected_pm(c2):
    """Phase margin of the case's loop, from its own element values."""
    f = np.logspace(1, 9, 200001)
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 1.59155e-9)
    z2 = 1 / (1 / 1e3 + s * c2 + 1 / 1e6)
    t = 1e-3 * z1 * 1e-3 * z2
    k = np.nonzero(np.abs(t) < 1)[0][0]
    return 180 + np.degrees(np.angle(t[k]))


def probe(folder, name, c2):
    """Run the case deck and write its probe file as the loops deck does."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    out = os.path.join(folder, name)
    deck = open(CASE).read().replace(".param c2=159.155p", f".param c2={c2}").replace("$outfile", out)
    path = os.path.join(folder, name + ".sp")
    open(path, "w").write(deck)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert os.path.exists(out)
    return out


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line and not line.startswith("*")}


def test_known_loop(tmp_path):
    probe(str(tmp_path), "tian_bias_one_lo.txt", 159.155e-12)
    got = figures(tian.analyse(str(tmp_path)))
    want = expected_pm(159.155e-12)
    assert abs(got["pm_one_lo"] - want) < 0.5, (got, want)
    assert got["pm_bias_deg"] == got["pm_one_lo"]
    # the loop has ~84 deg; a factor of 2 in T or a swapped sign would move it by far more
    assert 80 < want < 88


def test_return_ratio_matches_element_values(tmp_path):
    out = probe(str(tmp_path), "tian_bias_one_lo.txt", 159.155e-12)
    f, vx, vy, ip = tian.read_probe(out)
    t = tian.return_ratio(vx, vy, ip)
    s = 2j * np.pi * f
    want = 1e-3 / (1 / 100e3 + s * 1.59155e-9) * 1e-3 / (1 / 1e3 + s * 159.155e-12 + 1 / 1e6)
    assert np.allclose(t, want, rtol=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_two_in_both_orders(tmp_path, order):
    # the loop named first gets the slow second pole (small margin), then the reverse
    probe(str(tmp_path), f"tian_local_{order[0]}_lo.txt", 1.59155e-9)
    probe(str(tmp_path), f"tian_local_{order[1]}_lo.txt", 15.9155e-12)
    got = figures(tian.analyse(str(tmp_path)))
    small, large = expected_pm(1.59155e-9), expected_pm(15.9155e-12)
    assert small < large - 20
    assert abs(got[f"pm_{order[0]}_lo"] - small) < 0.5
    assert abs(got[f"pm_{order[1]}_lo"] - large) < 0.5
    assert abs(got["pm_local_deg"] - small) < 0.5


def test_nested_pair(tmp_path):
    # two equal loops on one node: (1 + T)^2 - 1 has less margin than T alone
    probe(str(tmp_path), "tian_local_y_lo.txt", 159.155e-12)
    probe(str(tmp_path), "tian_nest_y-z_lo.txt", 159.155e-12)
    got = figures(tian.analyse(str(tmp_path)))
    f = np.logspace(1, 9, 200001)
    s = 2j * np.pi * f
    t = 1e-3 / (1 / 100e3 + s * 1.59155e-9) * 1e-3 / (1 / 1e3 + s * 159.155e-12 + 1 / 1e6)
    both = (1 + t) ** 2 - 1
    k = np.nonzero(np.abs(both) < 1)[0][0]
    want = 180 + np.degrees(np.angle(both[k]))
    assert abs(got["pm_yz_lo"] - want) < 0.5
    assert got["pm_local_deg"] == min(got["pm_y_lo"], got["pm_yz_lo"])


def test_missing_input_fails(tmp_path):
    assert tian.main(["tian.py", str(tmp_path)]) == 1


def test_garbled_input_fails(tmp_path):
    (tmp_path / "tian_bias_one_lo.txt").write_text("1 2 3\nnot numbers here\n")
    assert tian.main(["tian.py", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    (tmp_path / "tian_bias_one_lo.txt").write_text("1 2 3 1 2 3\n2 2 3 2 2 3\n3 2 3 3 2 3\n")
    assert tian.main(["tian.py", str(tmp_path)]) == 1


def test_badly_named_file_fails(tmp_path):
    out = probe(str(tmp_path), "tian_bias_one_lo.txt", 159.155e-12)
    os.rename(out, os.path.join(str(tmp_path), "tian_other_one_lo.txt"))
    assert tian.main(["tian.py", str(tmp_path)]) == 1


def test_sweep_too_short_is_undecided(tmp_path):
    out = probe(str(tmp_path), "tian_bias_one_lo.txt", 159.155e-12)
    rows = open(out).read().strip().split("\n")
    # keep only up to ~10 kHz, where |T| is still ~10
    keep = [row for row in rows if float(row.split()[0]) <= 1e4]
    open(out, "w").write("\n".join(keep) + "\n")
    assert tian.main(["tian.py", str(tmp_path)]) == 1
