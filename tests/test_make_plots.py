"""Tests of the datasheet plots' spectrum code (docs/make_plots.py) on known signals."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "docs"))
import make_plots  # noqa: E402


def wave(h2_dbc, h3_dbc=-200.0, f0=5e6, dt=0.25e-9, end=5e-6):
    t = np.arange(0, end + dt / 2, dt)
    y = 1e-6 * (np.sin(2 * np.pi * f0 * t) + 10 ** (h2_dbc / 20) * np.sin(4 * np.pi * f0 * t + 0.3)
                + 10 ** (h3_dbc / 20) * np.sin(6 * np.pi * f0 * t)) + 5e-6
    return t, y


def test_known_second_harmonic():
    t, y = wave(-50.0)
    freqs, amps = make_plots.spectrum(t, y, 5e6, 3e-6, 5e-6)
    assert abs(make_plots.harmonic_dbc(freqs, amps, 5e6, 2) + 50.0) < 0.1
    assert abs(amps[10] - 1e-6) < 1e-9  # fundamental in bin 10 (10 periods), amplitude kept


@pytest.mark.parametrize("h2,h3", [(-40.0, -60.0), (-60.0, -40.0)])
def test_second_and_third_apart_in_both_orders(h2, h3):
    t, y = wave(h2, h3)
    freqs, amps = make_plots.spectrum(t, y, 5e6, 3e-6, 5e-6)
    assert abs(make_plots.harmonic_dbc(freqs, amps, 5e6, 2) - h2) < 0.1
    assert abs(make_plots.harmonic_dbc(freqs, amps, 5e6, 3) - h3) < 0.1


def test_window_not_whole_periods_fails():
    t, y = wave(-50.0)
    with pytest.raises(make_plots.Garbled):
        make_plots.spectrum(t, y, 5e6, 3e-6, 4.95e-6)


def test_short_waveform_fails():
    t, y = wave(-50.0, end=4e-6)
    with pytest.raises(make_plots.Garbled):
        make_plots.spectrum(t, y, 5e6, 3e-6, 5e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    assert make_plots.main(["make_plots.py", str(tmp_path)]) == 1
    with pytest.raises(make_plots.Garbled):
        make_plots.load(str(tmp_path / "none.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(make_plots.Garbled):
        make_plots.load(str(bad), 2)


def test_netlist_note(tmp_path):
    """The note names the extraction only where the cells file says so."""
    (tmp_path / "cells.spice").write_text("* vga_half_n, extracted by Magic\n.subckt vga_half_n A\n.ends\n"
                                          "* vga_half_p, extracted by Magic\n.subckt vga_half_p A\n.ends\n")
    assert make_plots.netlist_note(str(tmp_path)) == "halves extracted"
    (tmp_path / "cells.spice").write_text(".subckt vga_half_n A\n.ends\n.subckt vga_half_p A\n.ends\n")
    assert make_plots.netlist_note(str(tmp_path)) == "schematic"
    (tmp_path / "cells.spice").write_text("* vga_half_p, extracted by Magic\n.subckt vga_half_p A\n.ends\n")
    assert make_plots.netlist_note(str(tmp_path)) == "vga_half_p extracted"
    os.remove(tmp_path / "cells.spice")
    with pytest.raises(make_plots.Garbled):
        make_plots.netlist_note(str(tmp_path))
