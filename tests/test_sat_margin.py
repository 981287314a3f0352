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
    deck = os.path.join(folder, "case.sp")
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


def test_deck_names_its_tables(tmp_path, triode):
    # the TGC-mode supply deck names its tables (g20, g10, g0): same tables, same answer
    folder, (deck, _) = triode
    for g, new in zip(sat_margin.GAINS, ("g20", "g10", "g0")):
        shutil.copy(os.path.join(folder, f"show_{g}.txt"), os.path.join(tmp_path, f"show_{new}.txt"))
    text = open(deck).read().replace("v800", "g10").replace("v300", "g0").replace("v1300", "g20")
    renamed = os.path.join(tmp_path, "case.sp")
    open(renamed, "w").write("* gains: g20 g10 g0\n" + text)
    assert figures(sat_margin.analyse(renamed, str(tmp_path))) == figures(sat_margin.analyse(deck, folder))
    # a gains line that names two tables is refused
    open(renamed, "w").write("* gains: g20 g10\n" + text)
    with pytest.raises(sat_margin.Garbled):
        sat_margin.analyse(renamed, str(tmp_path))
