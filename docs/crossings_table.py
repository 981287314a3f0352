#!/usr/bin/env python3
"""Gather signoff's own tables of the crossing runs into docs/crossings.md.

`make crossings` runs `signoff sim benches/crossings.toml BENCHES --corner C
--samples 0 --out build/crossings/C` once per crossing C. Each run leaves
spec/table.md (signoff's judgement of every row at that corner) and a log of
the figures it printed. This script judges nothing itself: it quotes each
row's limit, value and status from signoff's tables side by side, adds the
saturation figures that the supply bench prints (no row), and names the
command and the commit.

Usage: crossings_table.py FOLDER COMMIT CORNER...   (writes Markdown to stdout)
Exits 1 when a corner's table or log is missing or garbled.
"""
import os
import re
import sys

EXTRA = ("sat_margin_min_mv", "sat_xbias_mv", "sat_xsrv_mv", "sat_xtrm_mv", "sat_xhn_mv", "sat_xhp_mv", "sat_xgc_mv",
         "gn_headroom_mv", "vin_off_mv", "pm_bias_deg", "pm_local_deg")


class Garbled(Exception):
    pass


def read_table_cells(path):
    """{row text: [the eight cells]} from signoff's spec/table.md: row, limit, worst,
    unit, where, least, greatest, status."""
    try:
        lines = open(path).read().strip().split("\n")
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise Garbled(f"{path}: not a signoff table")
    rows = {}
    for line in lines[2:]:
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise Garbled(f"{path}: a row has {len(cells)} cells: {line!r}")
        rows[cells[0]] = cells
    return rows


def read_table(path):
    """{row text: (limit, value, unit, status)} from signoff's spec/table.md."""
    return {row: (c[1], c[2], c[3], c[7]) for row, c in read_table_cells(path).items()}


def read_figures(path):
    """{figure: value} from the `BENCH CORNER: a=1, b=2` lines of signoff sim's output."""
    try:
        text = open(path).read()
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    figures = {}
    for m in re.finditer(r"^\S+ \S+: (.*)$", text, re.M):
        for pair in m.group(1).split(", "):
            if "=" in pair:
                name, value = pair.split("=", 1)
                figures[name.strip()] = value.strip()
    return figures


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 1
    folder, commit, corners = argv[1], argv[2], argv[3:]
    try:
        tables = {c: read_table(os.path.join(folder, c, "spec", "table.md")) for c in corners}
        figures = {c: read_figures(os.path.join(folder, c + ".log")) for c in corners}
    except Garbled as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    rows = []
    for c in corners:
        for row in tables[c]:
            if row not in rows:
                rows.append(row)
    out = ["# Crossings (design review R18)", "",
           "Each bench of `signoff/vga.toml` run once at each crossing that the specification's",
           "ranges allow, outside CI, with the cells as signoff/vga.toml gives them (the drawn",
           "halves from their extracted layouts; signoff's status words say \"schematic\" for",
           "every kind-models run). Made by `make crossings` (after `make layout`):",
           "", "```",
           f"signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out {folder}/CORNER",
           "```", "",
           f"on commit `{commit}`. The corners are defined in `benches/crossings.toml`:",
           "x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),",
           "passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi",
           "(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status",
           "against the locked limit; the mismatch row is left out (--samples 0). Rows that the",
           "specification states at typical only (idd, tgc_tt) are judged here as well,",
           "for information.", ""]
    out.append("| row | limit | unit | " + " | ".join(corners) + " |")
    out.append("|---|---|---|" + "---|" * len(corners))
    for row in rows:
        limit = unit = ""
        cells = []
        for c in corners:
            if row in tables[c]:
                limit, value, unit, status = tables[c][row]
                mark = "" if status.startswith("met") else " **" + status + "**"
                cells.append(value + mark)
            else:
                cells.append("not run")
        out.append(f"| {row} | {limit} | {unit} | " + " | ".join(cells) + " |")
    out += ["", "Figures with no row (supply and loops benches):", ""]
    out.append("| figure | " + " | ".join(corners) + " |")
    out.append("|---|" + "---|" * len(corners))
    for name in EXTRA:
        out.append(f"| {name} | " + " | ".join(figures[c].get(name, "not printed") for c in corners) + " |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
