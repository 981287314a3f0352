"""The gain DAC's netlist is generated (ip/vga_gaindac.py): the committed file must be
the generator's output, and the generator must describe the segmentation it claims."""
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("gen", ROOT / "ip" / "vga_gaindac.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_committed_netlist_is_the_generators_output():
    gen = load()
    assert (ROOT / "ip" / "vga_gaindac.spice").read_text() == gen.build()


def test_units_and_divider_add_up_to_4096_lsb():
    gen = load()
    text = gen.build()
    units = re.findall(r"^XMU\d+ .* w=2 l=8 .* m=(\d+) mult=\1$", text, re.M)
    assert len(units) == gen.NU and all(int(m) == 4 for m in units)
    lines = re.findall(r"^XMS\d+ H\d+ VC S VSS .* w=1 l=16 .*$", text, re.M)
    counts = [int(m.group(1)) if (m := re.search(r" m=(\d+) mult=\1$", l)) else 1 for l in lines]
    # groups of 128 .. 1 devices and the one always on VSM: 256 in all
    assert sorted(counts) == [1, 1, 2, 4, 8, 16, 32, 64, 128]
    assert gen.NU * 2 ** gen.NF == 4096


def test_every_thermometer_line_has_one_latch_and_one_reset():
    gen = load()
    text = gen.build()
    for i in range(gen.NU - 1):
        assert re.search(rf"^XL{i}FN Q{i} X{i} ", text, re.M)
        assert re.search(rf"^XR{i} X{i} ENB VSS ", text, re.M)
    assert not re.search(rf"^XL{gen.NU - 1}FN ", text, re.M)
