"""Tests of the echo train (model/echo.py) on made-up models with known answers."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)
import echo  # noqa: E402
from test_model import half, params  # noqa: E402


def flat(gain):
    """A model whose gain is `gain` at every VCTRL (the nine units add nothing)."""
    return params(half(gain, gain, 1.0), half(-gain, -gain, 1.0))


def law():
    """A model with gain 1 + 9x, x linear in VCTRL (weak-inversion steering)."""
    return params(half(1, 10, 1.0), half(-1, -10, 1.0))


def test_flat_gain_keeps_the_fade():
    levels = 20 * np.log10(echo.echo_levels(flat(1.0), echo.VctrlRamp(echo.linear_ramp)) / echo.FIRST_PEAK)
    assert abs(levels[0]) < 0.01
    assert abs(levels[-1] - (-20.0)) < 0.01           # the train fades 20 dB, first to last
    assert np.all(np.diff(levels) < 0)


def test_db_linear_ramp_on_its_own_law_holds_the_echoes_level():
    model = law()
    levels = 20 * np.log10(echo.echo_levels(model, echo.VctrlRamp(echo.db_linear_ramp(model))) / echo.FIRST_PEAK)
    assert np.ptp(levels) < 0.1


def test_linear_ramp_on_a_magnitude_law_does_not():
    model = law()
    levels = 20 * np.log10(echo.echo_levels(model, echo.VctrlRamp(echo.linear_ramp)) / echo.FIRST_PEAK)
    # at the middle echo the gain is 1 + 9/2 = 5.5 (14.8 dB) where 10 dB was wanted
    middle = len(levels) // 2
    assert abs(levels[middle] - (20 * math.log10(5.5) - 10)) < 0.1


def test_snr_with_white_noise():
    model = flat(1.0)
    model.noise_f = [1e6, 10e6]
    model.noise_front = {"xa": [1e-22, 1e-22]}          # 10 pA/rtHz at the input, any gain
    model.noise_out = {"xa": [0.0, 0.0]}
    snr = echo.snr_db(model, echo.VctrlRamp(echo.linear_ramp))
    band = echo.BAND[1] - echo.BAND[0]
    want = 10 * np.log10((echo.peaks() ** 2 / 2) / (1e-22 * band))
    assert np.allclose(snr, want, atol=0.01)


def test_tgc_table_on_its_own_law_holds_the_echoes_level():
    # weak-inversion steering: the split is x_dc itself, so the TGC law is 1 + 9 D/4096;
    # a table that inverts it gives a dB-linear gain, up to its 1/16 dB index and whole codes
    model = law()
    g = np.arange(321) / 16
    table = np.round((10 ** (g / 20) - 1) / 9 * 4096).astype(int)
    table[-1] = 4095
    levels = 20 * np.log10(echo.echo_levels(model, echo.TgcRamp(table)) / echo.FIRST_PEAK)
    assert np.ptp(levels) < 0.1


def test_tgc_table_of_another_law_misses():
    # the same table on a law of 1 + 4.5 x (half the steered gain) is off by up to ~4 dB
    model = params(half(1, 5.5, 1.0), half(-1, -5.5, 1.0))
    g = np.arange(321) / 16
    table = np.round((10 ** (g / 20) - 1) / 9 * 4096).astype(int)
    table[-1] = 4095
    levels = 20 * np.log10(echo.echo_levels(model, echo.TgcRamp(table)) / echo.FIRST_PEAK)
    assert np.ptp(levels) > 3


def test_missing_corner_fails(tmp_path):
    assert echo.main(["echo.py", str(tmp_path), "x", str(tmp_path / "e.md"), str(tmp_path / "e.png")]) == 1
