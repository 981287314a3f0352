"""Tests of the model's own measurement code (model/vga.py, model/blocks.py, model/bench.py)
on signals and halves with known answers, made up here."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import vga  # noqa: E402

F0 = 5e6


def c(z):
    return [z.real, z.imag]


def half(t0, t1, y, i9=72e-6, o2=0.0, p2=0.0, v2=0.0, p1=0.5e-6, steps=101):
    """A made-up half: flat transfers, pin admittance y, a steered fraction linear in VCTRL."""
    vctrl = np.linspace(0.3, 1.3, steps)
    i_out = 8e-6 + i9 * (vctrl - 0.3)
    return vga.Half(t0={k: c(complex(t0)) for k in ("1m", "5m", "10m")},
                    t1={k: c(complex(t1)) for k in ("1m", "5m")},
                    y={k: c(complex(y)) for k in ("1m", "5m", "10m")},
                    vctrl=vctrl.tolist(), i_out=i_out.tolist(),
                    p1=c(complex(p1)), p2=c(complex(p2)), v2=c(complex(v2)),
                    o1=c(complex(t0) * p1), o2=c(complex(o2)))


def params(n, p, gmid=lambda i: np.full_like(i, 25.0)):
    current = np.logspace(-9, -3, 200)
    return vga.Params(corner="case", n=n, p=p, steer_id=current.tolist(), steer_gmid=gmid(current).tolist())


# ---- phasors of the correlation integrals (model/decks/half.sp) ----

@pytest.mark.parametrize("amplitude,phase", [(2e-6, 0.3), (0.5e-6, -2.0)])
def test_phasor_of_a_known_sine(amplitude, phase):
    t = np.linspace(3e-6, 5e-6, 200001)
    w = 2 * np.pi * F0
    y = amplitude * np.cos(w * t + phase)           # Re(A exp(j phase) exp(j w t))
    values = {"hd_o1s": np.trapezoid(y * np.sin(w * t), t), "hd_o1c": np.trapezoid(y * np.cos(w * t), t)}
    got = complex(*blocks.phasor(values, "hd_o1"))
    assert abs(abs(got) / amplitude - 1) < 1e-3      # a factor of 2 in the window fails
    assert abs(np.angle(got) - phase) < 1e-3         # a swapped sign of sin fails


# ---- the steered fraction ----

def test_weak_inversion_fraction_is_the_dc_fraction():
    p = params(half(1, 10, 1e-3), half(-1, -10, 1e-3))
    for v in (0.4, 0.8, 1.2):
        assert abs(vga.x_small_signal(p, p.n, v) - (v - 0.3)) < 1e-6


def test_square_law_fraction():
    # gm/ID = 2/Vov with Vov proportional to sqrt(I): the fraction is sqrt(x)/(sqrt(x)+sqrt(1-x))
    p = params(half(1, 10, 1e-3), half(-1, -10, 1e-3), gmid=lambda i: 1.0 / np.sqrt(i))
    for v in (0.4, 0.55, 0.9):
        x = v - 0.3
        want = math.sqrt(x) / (math.sqrt(x) + math.sqrt(1 - x))
        assert abs(vga.x_small_signal(p, p.n, v) - want) < 2e-3


# ---- the gain law ----

def test_gain_law_ends_and_middle():
    # equal halves with large admittances: the 5 pF takes almost nothing; P's output falls
    # as its input rises (negative transfer) and the difference adds the halves
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))
    assert abs(vga.gain(p, 0.3) - 1) < 1e-4
    assert abs(vga.gain(p, 1.3) - 10) < 1e-3
    assert abs(vga.gain(p, 0.8) - 5.5) < 1e-3
    same_sign = params(half(1, 10, 1.0), half(1, 10, 1.0))
    assert vga.gain(same_sign, 1.3) < 1e-3           # a lost sign would cancel the gain


def test_shares_follow_admittances():
    p = params(half(1, 10, 3.0), half(-1, -10, 1.0))
    sn, sp = vga.shares(p, "1m", 1e6)
    assert abs(abs(sn) - 0.75) < 1e-4 and abs(abs(sp) - 0.25) < 1e-4


# ---- HD2 ----

@pytest.mark.parametrize("mismatch", [1.1, 0.95])
def test_hd2_left_by_a_gain_mismatch(mismatch):
    # halves with equal second-order output terms c2 and no pin non-linearity: the
    # differential output keeps (m - 1) c2 (I/2)^2 over (m + 1)/2 t I
    t, i_peak, c2 = 1.0, 1e-6, 2e4
    drive = 0.5e-6
    n = half(t, 10, 1.0, o2=c2 * drive ** 2, p1=drive)
    p = half(-t, -10, 1.0, o2=c2 * drive ** 2, p1=drive)
    got = vga.hd2_dbc(params(n, p), i_peak=i_peak, mismatch=mismatch)
    want = 20 * math.log10(abs(mismatch - 1) * c2 * (i_peak / 2) ** 2 / ((mismatch + 1) / 2 * t * i_peak))
    assert abs(got - want) < 0.05


def test_hd2_of_one_half():
    n = half(1.0, 10, 1.0, o2=0.01 * 0.5e-6, p1=0.5e-6)
    assert abs(vga.hd2_half_dbc(n) - (-40.0)) < 1e-6


# ---- noise ----

@pytest.mark.parametrize("ends", [(1.0, 10.0), (10.0, 1.0)])
def test_noise_split_recovers_front_and_output(ends):
    front, out = np.array([4e-24, 9e-24]), np.array([1e-22, 3e-22])
    g_a, g_b = ends
    s_a, s_b = front + out / g_a ** 2, front + out / g_b ** 2
    got_front, got_out = vga.noise_split(s_a, s_b, g_a, g_b)
    assert np.allclose(got_front, front) and np.allclose(got_out, out)


def test_noise_at_a_gain():
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))
    p.noise_f = [1e6, 10e6]
    p.noise_front = {"xa": [4e-24, 4e-24]}
    p.noise_out = {"xa": [100e-24, 100e-24]}
    assert abs(vga.noise_in(p, 1.3) - math.sqrt(4e-24 + 1e-24)) < 1e-15
    assert abs(vga.noise_in(p, 0.3) - math.sqrt(104e-24)) < 1e-15


# ---- the law at another supply (design review R28) ----

def test_law_moves_by_half_the_supply_step():
    # the converter compares VCTRL with VDD/2: at 0.09 V more supply the law is 45 mV later
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))
    p.vdd = 1.8
    for v in (0.55, 0.8, 1.05):
        assert abs(vga.gain(p, v, vdd=1.89) - vga.gain(p, v - 0.045)) < 1e-9
        assert abs(vga.gain(p, v, vdd=1.71) - vga.gain(p, v + 0.045)) < 1e-9
        assert vga.gain(p, v, vdd=1.71) > vga.gain(p, v) > vga.gain(p, v, vdd=1.89)   # a swapped sign fails
    assert abs(vga.gain(p, 0.8, vdd=1.8) - vga.gain(p, 0.8)) < 1e-12


def test_law_at_another_supply_needs_the_fits_supply():
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))          # vdd not recorded
    with pytest.raises(ValueError):
        vga.gain(p, 0.8, vdd=1.71)


@pytest.mark.parametrize("where", [(1.71, 1), (1.89, 3)])
def test_supply_error_is_the_worst_point_at_either_supply(where):
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))
    p.vdd = 1.8
    runs = {vdd: [float(vga.gain(p, v, vdd=vdd)) for v in vga.CONTROL_POINTS] for vdd in (1.71, 1.89)}
    runs[where[0]][where[1]] *= 10 ** (-0.4 / 20)
    lines = bench.supply_lines(p, runs)
    assert lines[-1] == "gain_vdd_err_db = 0.4000"
    assert len(lines) == 11 and lines[0].startswith("vga_gain_300_db_1710mv = ")
    with pytest.raises(ValueError):
        bench.supply_lines(p, {})
    with pytest.raises(ValueError):
        bench.supply_lines(p, {1.71: runs[1.71][:4]})


# ---- the bench's worst case ----

@pytest.mark.parametrize("where", [0, 4])
def test_gain_error_is_the_worst_point_in_either_place(where):
    p = params(half(1, 10, 1.0), half(-1, -10, 1.0))
    exact = [float(vga.gain(p, v)) for v in vga.CONTROL_POINTS]
    off = list(exact)
    off[where] *= 10 ** (0.3 / 20)
    errors = bench.gain_errors(p, off)
    assert abs(max(errors) - 0.3) < 1e-6 and abs(errors[where] - 0.3) < 1e-6
    with pytest.raises(ValueError):
        bench.gain_errors(p, exact[:4])


def test_parameters_round_trip(tmp_path):
    p = params(half(1, 10, 1.0), half(-1, -10, 2.0))
    p.save(str(tmp_path / "m.json"))
    again = vga.Params.load(str(tmp_path / "m.json"))
    assert abs(vga.gain(again, 0.8) - vga.gain(p, 0.8)) < 1e-12


# ---- missing or garbled input fails ----

def test_printed_reads_print_and_meas_lines_only():
    text = "a_1 = 1.5e-3\nb = nan\nc     =  2e-13 from=  3e-06 to=  5e-06\n  d = -4\ne = 1 2\nf = 3 volts\n"
    assert blocks.printed(text) == {"a_1": 1.5e-3, "c": 2e-13, "d": -4.0}


def test_run_fails_on_a_missing_figure_and_on_an_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "* case\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet fig = v(a)\nprint fig\n.endc\n.end\n"
    assert blocks.run(str(tmp_path), deck, "ok", ["fig"])["fig"] == 1.0
    with pytest.raises(blocks.RunFailed):
        blocks.run(str(tmp_path), deck, "short", ["fig", "other"])
    broken = deck.replace("let fig = v(a)", "let fig = v(nothere)")
    with pytest.raises(blocks.RunFailed):
        blocks.run(str(tmp_path), broken, "broken", ["fig"])


def test_garbled_noise_and_tables_fail(tmp_path):
    raw = tmp_path / "n.raw"
    raw.write_text("Title: x\nPlotname: Noise Spectral Density Curves\nNo. Variables: 2\nNo. Points: 3\nVariables:\n")
    with pytest.raises(blocks.RunFailed):
        blocks.block_noise(str(raw))
    other = tmp_path / "o.raw"
    other.write_text("Title: x\nPlotname: Integrated Noise\n")
    with pytest.raises(blocks.RunFailed):
        blocks.block_noise(str(other))
    with pytest.raises(blocks.RunFailed):
        blocks.block_noise(str(tmp_path / "none.raw"))
    table = tmp_path / "t.txt"
    table.write_text("0.3 1e-6\n0.4 x\n")
    with pytest.raises(blocks.RunFailed):
        blocks.table(str(table), 2)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_bench_with_a_garbled_supply_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8 V")
    assert bench.main() == 1


def test_block_runs_carry_signoffs_startup_lines(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=4\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = blocks.startup().splitlines()
    assert lines[0] == "set ngbehavior=hsa" and lines[-1] == "set num_threads=1"   # one thread wins
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(blocks.RunFailed):
        blocks.startup()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert blocks.startup() == "set num_threads=1\n"
