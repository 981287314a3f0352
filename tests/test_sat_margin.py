"""Tests of the saturation-margin post script (benches/post/sat_margin.py) on own cases."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import sat_margin  # noqa: E402

CASE = os.path.join(HERE, "cases", "sat_two_mos.sp")
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def figures(lines):
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if " = " in l and not l.startswith("*")}


def run_case(folder, vdp):
    """Run the case deck at typical with the drain of M2 held vdp below its source."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not os.path.exists(LIB):
        pytest.fail(f"kit models not found at {LIB}")
    text = open(CASE).read().replace(".param vdp=0.05", f".param vdp={vdp}").replace("$outdir", folder)
    text = text.replace("VDD vdd 0 1.8", f".lib {LIB} tt\nVDD vdd 0 1.8", 1)
    # written as the run's netlist (run.sp), which the script reads beside the tables
    deck = os.path.join(folder, "run.sp")
    open(deck, "w").write(text)
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    tables = {g: sat_margin.read_show(os.path.join(folder, f"show_{g}.txt")) for g in sat_margin.GAINS}
    return deck, tables


@pytest.fixture(scope="module")
def triode(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("triode"))
    return folder, run_case(folder, 0.05)


def test_known_answer(triode):
    folder, (deck, tables) = triode
    dev = tables["v800"]
    # M1 is a diode: its VDS is its gate voltage, printed by the case
    vn1 = float(open(os.path.join(folder, "vn1.txt")).read().split("=")[1])
    assert abs(dev["x1"]["vds"] - vn1) < 1e-3   # its series resistances take a few uV
    # M2's drain is held 50 mV from its source: |VDS| = 0.05 V, well below its VDSAT
    assert abs(abs(dev["x2"]["vds"]) - 0.05) < 1e-3
    got = figures(sat_margin.analyse(deck, folder))
    want = 1000 * (0.05 - abs(dev["x2"]["vdsat"]))      # from the applied 50 mV
    assert abs(got["sat_margin_min_mv"] - want) < 0.5
    assert got["sat_margin_min_mv"] < -50          # in triode: a swapped sign would read positive
    assert got["m2_margin_mv"] == got["sat_margin_min_mv"]
    # the MOS capacitor is exempt; the other two count, at three gains
    assert "* devices judged: 2 of 3 at three gains" in sat_margin.analyse(deck, folder)


def test_worst_in_both_orders(tmp_path, triode):
    folder, (deck, _) = triode
    lines = sat_margin.analyse(deck, folder)
    assert any("worst device: x2 at" in l for l in lines)
    # saturate M2 (drain 1.2 V from its source): now M1 is the worst
    other = str(tmp_path)
    deck2, tables = run_case(other, 1.2)
    lines = sat_margin.analyse(deck2, other)
    m1 = tables["v300"]["x1"]
    assert any("worst device: x1 at" in l for l in lines)
    assert abs(figures(lines)["sat_margin_min_mv"] - 1000 * (abs(m1["vds"]) - abs(m1["vdsat"]))) < 1e-3


def test_garbled_table_fails(tmp_path, triode):
    folder, (deck, _) = triode
    for g in sat_margin.GAINS:
        shutil.copy(os.path.join(folder, f"show_{g}.txt"), tmp_path)
    shutil.copy(os.path.join(folder, "run.sp"), tmp_path)
    path = os.path.join(tmp_path, "show_v800.txt")
    text = open(path).read()
    open(path, "w").write(text.replace("vdsat", "vdsat  nan_is_not_a_number", 1).replace(" vds ", " vds ", 1))
    with pytest.raises(sat_margin.Garbled):
        sat_margin.analyse(deck, str(tmp_path))
    # a missing table fails too, and so does the script's exit code
    os.remove(path)
    with pytest.raises(sat_margin.Garbled):
        sat_margin.analyse(deck, str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "sat_margin.py"), deck, str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1


def test_cut_names_and_bad_exemptions():
    with pytest.raises(sat_margin.Garbled):
        sat_margin.device_path("m.x1.xverylongname12", "x1.xverylongname12345")   # cut inside the path
    assert sat_margin.device_path("m.x1.xgc.xmt12.msky13", "x1.xgc.xmt12:nshort_m") == "x1.xgc.xmt12"
    assert sat_margin.device_path("m.x1.xbias.xmfp3.msky", "x1.xbias.xmfp3:pshort") == "x1.xbias.xmfp3"
    assert sat_margin.matches("x1.xgc.xmt*", "x1.xgc.xmt12")
    assert not sat_margin.matches("x1.x*", "x1.xgc.xmt12")      # * stays within one level


def test_shorted_device_not_judged(tmp_path, triode):
    """Without its exemption line, the case's MOS capacitor (drain = source = bulk) is
    recognised by its zero VDS and current, printed as shorted, and not judged."""
    folder, (deck, _) = triode
    text = open(deck).read()
    assert "* exempt: x3 all" in text
    deck2 = os.path.join(str(tmp_path), "no_exempt.sp")
    open(deck2, "w").write(text.replace("* exempt: x3 all MOS capacitor of the test case\n", ""))
    lines = sat_margin.analyse(deck2, folder)
    assert "* devices judged: 2 of 3 at three gains" in lines
    assert any(l.startswith("* shorted") and l.endswith(": 1: x3") for l in lines)
    # the diode and the triode device are still judged, the triode one still the worst
    assert figures(lines)["sat_margin_min_mv"] < -50


# ---- series composites (design review R26) ----
COMPOSITE = os.path.join(HERE, "cases", "sat_composite.sp")


def run_composite(folder, extra=""):
    """Run the composite case at typical, with EXTRA lines in place of its marker."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not os.path.exists(LIB):
        pytest.fail(f"kit models not found at {LIB}")
    text = open(COMPOSITE).read()
    assert "* case: extra\n" in text
    text = text.replace("* case: extra\n", extra).replace("$outdir", folder)
    text = text.replace("VDD vdd 0 1.8", f".lib {LIB} tt\nVDD vdd 0 1.8", 1)
    deck = os.path.join(folder, "run.sp")
    open(deck, "w").write(text)
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    tables = {g: sat_margin.read_show(os.path.join(folder, f"show_{g}.txt")) for g in sat_margin.GAINS}
    return deck, tables


def margin_mv(values):
    return 1000 * (abs(values["vds"]) - abs(values["vdsat"]))


def composite_line(lines):
    found = [l for l in lines if l.startswith("* series composite")]
    return found[0] if found else ""


@pytest.fixture(scope="module")
def composite(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("composite"))
    return folder, run_composite(folder)


def test_composite_known_answer(composite):
    """The PMOS composite's two source-end devices (one written source first) and the
    NMOS pair's source-end device are found and counted apart; their partners, the
    diode and the triode device on the same gate beside the composite are judged."""
    folder, (deck, tables) = composite
    dev = tables["v800"]
    # the case is what it says: the source-end devices in triode, the drain-end ones not
    for key in ("x1", "x2", "x6"):
        assert margin_mv(dev[key]) < -100
    for key in ("x3", "x4", "x7", "x8"):
        assert margin_mv(dev[key]) > 100
    assert dev["x1"]["vds"] > 0 > dev["x2"]["vds"]      # the two orders of writing
    netlist = sat_margin.Netlist(deck)
    assert sat_margin.composite_inner(netlist, dev) == {"x1": "pm", "x2": "pm", "x6": "nm"}
    lines = sat_margin.analyse(COMPOSITE, folder)
    line = composite_line(lines)
    assert ": 3: x1(pm:v1300,v800,v300) x2(pm:v1300,v800,v300) x6(nm:v1300,v800,v300);" in line
    assert "* devices judged: 5 of 8 at three gains" in lines
    # the triode device beside the composite is judged, and is the worst
    got = figures(lines)
    want = min(margin_mv(t[k]) for t in tables.values() for k in ("x3", "x4", "x5", "x7", "x8"))
    assert abs(got["sat_margin_min_mv"] - want) < 1e-3
    assert abs(got["sat_margin_min_mv"] - margin_mv(dev["x5"])) < 1e-3
    assert got["sat_margin_min_mv"] < -100
    assert any("worst device: x5 at" in l for l in lines)


@pytest.mark.parametrize("extra, why", [
    ("R9 pm 0 1meg\n", "a resistor on the inner node"),
    ("X9 pd pg pm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n",
     "a device of another size on the inner node"),
    ("X9 pd pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58\n",
     "a gate on the inner node"),
    ("VPF pf 0 1.3\nX9 pf pg pm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58\n",
     "a drain-end device to another net"),
])
def test_not_a_composite_is_judged(tmp_path, extra, why):
    """Whatever else touches the inner node, its source-end devices are judged again
    (and fail: in triode), while the NMOS pair elsewhere is still counted apart."""
    folder = str(tmp_path)
    deck, tables = run_composite(folder, extra)
    lines = sat_margin.analyse(COMPOSITE, folder)
    line = composite_line(lines)
    assert "x1(" not in line and "x2(" not in line, why
    assert ": 1: x6(nm:" in line, why
    judged = figures(lines)
    worst_pm = min(margin_mv(t[k]) for t in tables.values() for k in ("x1", "x2"))
    assert worst_pm < -100, why
    assert judged["sat_margin_min_mv"] <= worst_pm + 1e-3, why


def test_missing_or_garbled_netlist_fails(tmp_path, composite):
    folder, _ = composite
    for g in sat_margin.GAINS:
        shutil.copy(os.path.join(folder, f"show_{g}.txt"), tmp_path)
    other = str(tmp_path)
    script = os.path.join(HERE, "..", "benches", "post", "sat_margin.py")
    # no netlist
    with pytest.raises(sat_margin.Garbled):
        sat_margin.analyse(COMPOSITE, other)
    done = subprocess.run([sys.executable, script, COMPOSITE, other], capture_output=True, text=True)
    assert done.returncode == 1 and "netlist" in done.stderr
    text = open(os.path.join(folder, "run.sp")).read()
    line = "X8 n8 n8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    assert line in text
    garbled = {
        "a MOS with three nets": line.replace("X8 n8 n8 0 0", "X8 n8 n8 0"),
        "an undefined subcircuit": line.replace("sky130_fd_pr__nfet_01v8", "my_nfet"),
        "a device the tables list, missing": "",
        "a MOS as an M line": line.replace("X8", "M8"),
        "a missing include": ".include cells_not_here.spice\n" + line,
    }
    for why, new in garbled.items():
        open(os.path.join(other, "run.sp"), "w").write(text.replace(line, new))
        with pytest.raises(sat_margin.Garbled):
            sat_margin.analyse(COMPOSITE, other)
        done = subprocess.run([sys.executable, script, COMPOSITE, other], capture_output=True, text=True)
        assert done.returncode == 1, why


def test_netlist_flattened_with_includes(tmp_path):
    """Subcircuits are flattened to the tables' paths, ports to their parents' nets, and
    relative includes are read (as signoff's run.sp includes cells.spice)."""
    folder = str(tmp_path)
    open(os.path.join(folder, "cells.spice"), "w").write(
        ".subckt half VDD G D\n"
        "X0 m G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1\n"
        "X1 D G m VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1\n"
        "Cw0 m VDD 1f\n"
        ".ends half\n")
    open(os.path.join(folder, "run.sp"), "w").write(
        "* title\n.include /opt/kit/models.spice\n.include cells.spice\n"
        ".subckt top vdd g d\nXHN vdd g d half\n.ends\n"
        "X1 vdd g d\n+ top\nV1 vdd 0 1.8\n.end\n")
    net = sat_margin.Netlist(os.path.join(folder, "run.sp"))
    assert set(net.devices) == {"x1.xhn.x0", "x1.xhn.x1"}
    assert net.devices["x1.xhn.x0"]["d"] == "x1.xhn.m"
    assert net.devices["x1.xhn.x1"]["d"] == "d" and net.devices["x1.xhn.x0"]["s"] == "vdd"
    table = {"x1.xhn.x0": {"vds": 0.05}, "x1.xhn.x1": {"vds": 0.5}}
    assert sat_margin.composite_inner(net, table) == {"x1.xhn.x0": "x1.xhn.m"}
    # an unknown orientation (no VDS) recognises nothing
    table["x1.xhn.x1"]["vds"] = 0.0
    assert sat_margin.composite_inner(net, table) == {}
