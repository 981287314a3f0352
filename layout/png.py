"""Render a drawn cell of babyscan_tgc_vga into docs/layout_CELL.png.

    $PYTHON_EXE layout/png.py CELL [CELL ...] [--root DIR] [--out DIR] [--width PX]

The GDS is build/layout/CELL.gds, else build/extracted/CELL.gds (written by
`signoff extract`); if neither exists but build/layout/CELL.mag does, Magic
(batch) writes build/layout/CELL.gds from it first. The picture uses the kit's
KLayout layer colours (sky130A.lyp), all levels of the hierarchy, on a white
background; its width shrinks until the file is under 200 kB.
Needs the klayout module (the Python of $PYTHON_EXE has it).
"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

MAX_BYTES = 200_000


def kit_lyp():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    return path if path.is_file() else None


def magic_gds(mag):
    """Write CELL.gds beside CELL.mag with Magic in batch; the subcells are in the same folder."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    script = f"load {mag.stem}\ngds write {mag.stem}.gds\nquit -noprompt\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as tcl:
        tcl.write(script)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name],
                              cwd=mag.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    finally:
        os.unlink(tcl.name)
    gds = mag.with_suffix(".gds")
    if done.returncode != 0 or not gds.is_file():
        sys.exit(f"png.py: Magic could not write {gds}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return gds


def find_gds(root, cell):
    for folder in ("build/layout", "build/extracted"):
        gds = root / folder / f"{cell}.gds"
        if gds.is_file():
            mag = root / "build/layout" / f"{cell}.mag"
            if folder == "build/layout" and mag.is_file() and mag.stat().st_mtime > gds.stat().st_mtime:
                return magic_gds(mag)  # the .mag is newer: the GDS is stale
            return gds
    mag = root / "build/layout" / f"{cell}.mag"
    if mag.is_file():
        return magic_gds(mag)
    sys.exit(f"png.py: no build/layout/{cell}.gds, build/extracted/{cell}.gds or build/layout/{cell}.mag (run make layout)")


def render(gds, cell, png, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), False)
    if (lyp := kit_lyp()) is not None:
        view.load_layer_props(str(lyp), index, False)
    else:
        view.add_missing_layers()
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if layout.has_cell(cell) else layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    png.parent.mkdir(parents=True, exist_ok=True)
    while True:
        height = max(64, int(width * box.height() / max(box.width(), 1e-9)))
        view.save_image_with_options(str(png), width, height, 0, 1, 0, box.enlarged(box.width() * 0.02, box.height() * 0.02), False)
        size = png.stat().st_size
        if size < MAX_BYTES or width <= 200:
            return width, height, size
        width = int(width * 0.8)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent), help="the project's root")
    parser.add_argument("--out", default=None, help="folder of the pictures (default ROOT/docs)")
    parser.add_argument("--width", type=int, default=1200, help="largest width in pixels")
    args = parser.parse_args(argv)
    root = Path(args.root)
    out = Path(args.out) if args.out else root / "docs"
    for cell in args.cells:
        gds = find_gds(root, cell)
        png = out / f"layout_{cell}.png"
        width, height, size = render(gds, cell, png, args.width)
        print(f"{png}: {width} x {height} px, {size} bytes, from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
