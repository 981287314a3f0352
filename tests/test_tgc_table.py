"""Tests of the pre-distortion table's generator (model/tgc_table.py) on made-up sweeps."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import tgc_table  # noqa: E402


def sweep(tmp_path, codes, gains):
    path = tmp_path / "tgc_sweep.txt"
    path.write_text("code gain_db\n" + "".join(f"{c} {g}\n" for c, g in zip(codes, gains)))
    return str(path)


CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024, 2048, 3072, 4095]


def test_inverts_a_known_law(tmp_path):
    # G = 1 + 9 x with x = D/4096 (4095 taken as x = 1, as END_HI clamps it)
    x = np.array(CODES) / 4096
    x[-1] = 1.0
    gains = 20 * np.log10(1 + 9 * x)
    codes, g = tgc_table.read_sweep(sweep(tmp_path, CODES, gains))
    tab = tgc_table.table(codes, g)
    assert tab[0] == 0 and tab[-1] == 4095 and len(tab) == 321
    # the 10 dB index: 1 + 9 x = 10^(0.5 * range/20) scaled to the range (20 dB here)
    want = (10 ** (10 / 20) - 1) / 9 * 4096
    assert abs(tab[160] - want) < 2
    assert all(b >= a for a, b in zip(tab, tab[1:]))


def test_scales_to_the_measured_range(tmp_path):
    # a range of 19 dB: index 320 stays the top code, the middle index lands at 9.5 dB
    x = np.array(CODES) / 4096
    x[-1] = 1.0
    lin = 1 + (10 ** (19 / 20) - 1) * x
    codes, g = tgc_table.read_sweep(sweep(tmp_path, CODES, 20 * np.log10(lin)))
    tab = tgc_table.table(codes, g)
    want = (10 ** (9.5 / 20) - 1) / (10 ** (19 / 20) - 1) * 4096
    assert abs(tab[160] - want) < 2


def test_refuses_a_falling_gain(tmp_path):
    gains = np.linspace(0, 20, len(CODES))
    gains[5] = gains[4] - 0.1
    with pytest.raises(ValueError):
        tgc_table.read_sweep(sweep(tmp_path, CODES, gains))


def test_refuses_an_unparsed_line(tmp_path):
    path = tmp_path / "tgc_sweep.txt"
    path.write_text("code gain_db\n0 0.0\n1 0.1 extra\n")
    with pytest.raises(ValueError):
        tgc_table.read_sweep(str(path))
