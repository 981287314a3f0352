#!/usr/bin/env python3
"""Saturation margin of every MOS device, from ngspice `show` tables.

The supply deck writes, at each of three gains, ngspice's table of every MOS
instance (`show m : vds vdsat id > show_<gain>.txt`, gains v1300, v800, v300).
This script reads the tables and prints, in mV,

    sat_margin_min_mv = ...    smallest |VDS| - |VDSAT| over every device at every gain
    sat_<block>_mv = ...       the same over the devices of one block (x1.<block>.*)
    <name>_mv = ...            one device's margin, for each "report:" line of the deck

with a comment line naming the worst device (and each block's worst) and its gain.

Exemptions come from the deck itself (its path is the first argument): comment
lines of the form

    * exempt: <instance path> <gains> <reason>

where the path is a flattened instance name below the bench (x1.xgc.xmcnr1;
* matches within one level), gains is "all" or a comma list (v300,v800), and
the reason is free text that must not be empty. Report lines are

    * report: <figure name> <instance path> <gain>

ngspice's `show` cuts each name to 21 characters. A device's path is read from
its model column (<path>:<model>), or, where that is cut before the colon, from
its name (m.<path>.m<model>); a name cut inside its path is refused, as are two
devices that read the same. Every device of a table that is not exempt must
give finite numbers: anything else is an error (exit 1), never a skip. An exempt
path that matches no device is printed as a note, since a drawn block renames
its devices.

A device whose drain, source and channel carry nothing (|VDS| under 1 uV and
|ID| under 1 pA, at every gain) has its drain and source on one net: a MOS
capacitor or a dummy. It has no saturation to judge; such devices are counted
and printed (`* shorted ...`), not judged. This is what lets the drawn halves'
extraction (devices X0, X1, ... with dummies beside the arrays) be read by the
same rules as the schematic; that no real device is shorted is LVS's to show.

A series composite (design review R26: MPD and MP2 as two parallel units from
the rail to an inner node and two from there to the drain, one gate) has its
source-end devices in triode by design, since the drain-end ones take nearly all
of its VDS. They are found from the run's netlist, FOLDER/run.sp with the files it
includes by a relative path (cells.spice: the halves' extracted devices X0, X1, ...
with their nets), flattened to the paths of the tables: a device is a composite's
inner device at a gain when its drain net there (its drain at that gain: the
table's VDS sign says which terminal is the drain) is a net that nothing but the
drains and sources of MOS devices of one gate net, body net, model and size, and
capacitors, touch, where every device whose drain is that net has its source on
one net, and every device whose source is that net has its drain on one other net.
Such devices are counted and printed (`* series composite ...`, with their worst
margin), not judged; the composite's drain-end devices are judged as any other.
Every MOS of the tables must be in the netlist and every MOS of the netlist in the
tables (kit devices as X lines); a missing or unreadable netlist, an instance of an
undefined subcircuit or a device line with the wrong number of nets is an error.
Files included by an absolute path (the kit's models, which signoff loads) and
.lib lines are not read.

Usage: sat_margin.py DECK [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""
import fnmatch
import math
import os
import re
import sys

GAINS = ("v1300", "v800", "v300")
ROWS = ("vds", "vdsat", "id")


class Garbled(Exception):
    pass


def device_path(name, model):
    """x1.xgc.xmt1 from the model column (x1.xgc.xmt1:nshort_m), else from the
    device column (m.x1.xgc.xmt1.msky13); both are cut at 21 characters."""
    if ":" in model:
        return model.split(":")[0].lower()
    if not name.lower().startswith("m."):
        raise Garbled(f"device {name!r}: not a MOS instance name (m.<path>)")
    body = name[2:]
    cut = body.rfind(".m")
    if cut <= 0:
        raise Garbled(f"device {name!r}: name cut before its model part by show's width; "
                      "shorten the instance names")
    return body[:cut].lower()


def read_show(path):
    """{instance path: {vds, vdsat, id}} from one `show m : vds vdsat id` table."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    devices = {}
    names = None
    models = None
    rows = {}

    def close():
        if names is None:
            return
        for row in ROWS:
            if row not in rows:
                raise Garbled(f"{path}: a group of devices has no {row} row")
        if models is None or len(models) != len(names):
            raise Garbled(f"{path}: a group of devices has no model row to match")
        for k, name in enumerate(names):
            key = device_path(name, models[k])
            if key in devices:
                raise Garbled(f"{path}: two devices read as {key} (names cut by show's width)")
            devices[key] = {row: rows[row][k] for row in ROWS}

    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "device":
            close()
            names = words[1:]
            models = None
            rows = {}
        elif head in ROWS:
            if names is None:
                raise Garbled(f"{path}: a {head} row before any device row")
            values = []
            for word in words[1:]:
                try:
                    values.append(float(word))
                except ValueError:
                    raise Garbled(f"{path}: {head} of a device is not a number ({word!r})")
            if len(values) != len(names):
                raise Garbled(f"{path}: {head} row has {len(values)} values for {len(names)} devices")
            rows[head] = values
        elif head == "model":
            models = words[1:]
        elif head.endswith(":"):
            continue
        else:
            raise Garbled(f"{path}: unexpected line {line.strip()!r}")
    close()
    if not devices:
        raise Garbled(f"{path}: no MOS device in the table")
    return devices


def read_deck(path):
    """(exemptions, reports) from the deck's comment lines."""
    exempt, report = [], []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    for number, line in enumerate(text.split("\n"), 1):
        m = re.match(r"\*\s*exempt:\s*(\S+)\s+(\S+)\s*(.*)$", line)
        if m:
            pattern, gains, reason = m.group(1).lower(), m.group(2).lower(), m.group(3).strip()
            gains = GAINS if gains == "all" else tuple(gains.split(","))
            if not reason or any(g not in GAINS for g in gains):
                raise Garbled(f"{path}:{number}: exempt line needs a path, gains (all or {','.join(GAINS)}) and a reason")
            exempt.append((pattern, gains, reason))
            continue
        m = re.match(r"\*\s*report:\s*(\w+)\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            if m.group(3) not in GAINS:
                raise Garbled(f"{path}:{number}: report gain must be one of {GAINS}")
            report.append((m.group(1), m.group(2).lower(), m.group(3)))
        elif re.match(r"\*\s*(exempt|report):", line):
            raise Garbled(f"{path}:{number}: garbled {line.strip()!r}")
    return exempt, report


def matches(pattern, key):
    """fnmatch with * kept inside one level of the path."""
    regex = re.escape(pattern).replace(r"\*", r"[^.]*").replace(r"\?", r"[^.]")
    return re.fullmatch(regex, key) is not None


SHORT_V = 1e-6    # |VDS| below this, V
SHORT_I = 1e-12   # and |ID| below this, A: drain and source on one net


def shorted(tables):
    """Paths of the devices with no VDS and no current at every gain (MOS capacitors, dummies)."""
    keys = set.intersection(*(set(t) for t in tables.values()))
    out = set()
    for key in keys:
        values = [t[key] for t in tables.values()]
        if all(math.isfinite(v["vds"]) and math.isfinite(v["id"]) and abs(v["vds"]) < SHORT_V
               and abs(v["id"]) < SHORT_I for v in values):
            out.add(key)
    return out


# ---- the run's netlist: flattened MOS devices and what touches each net ----

MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")
KIT = "sky130_fd_pr__"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


def number(text):
    """A SPICE number (12, 0.5, 3u, 1.2meg) as a float, or the text itself."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text)
    if not m:
        return text
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def netlist_lines(path, folder, seen=None):
    """The logical lines of PATH (continuations joined, comments and .control blocks
    dropped, lower case), with the files it includes by a relative path in their place."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        raise Garbled(f"{path}: included twice")
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().split("\n")
    except OSError as error:
        raise Garbled(f"netlist {path}: cannot read ({error})")
    lines = []
    for line in raw:
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise Garbled(f"{path}: a continuation line before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out = []
    control = False
    for line in lines:
        low = line.lower()
        word = low.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise Garbled(f"{path}: .include without a file")
            if os.path.isabs(name):
                continue      # the kit's models (signoff loads them)
            out += netlist_lines(os.path.join(os.path.dirname(path), name), folder, seen)
        else:
            out.append(low)
    return out


class Netlist:
    """MOS devices {path: {d g s b model size}} and nets {net: [(path, role)]} of a
    flattened netlist; role d, s, g, b for a MOS, c for a capacitor, x for anything else."""

    def __init__(self, path):
        lines = netlist_lines(path, os.path.dirname(path))
        self.subckts = {}
        top = []
        current = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise Garbled(f"{path}: garbled .subckt line {line!r}")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = (words[1], ports, [])
                self.subckts[words[1]] = current
            elif words[0] == ".ends":
                if current is None:
                    raise Garbled(f"{path}: .ends without .subckt")
                current = None
            elif words[0].startswith("."):
                continue
            else:
                (top if current is None else current[2]).append(words)
        if current is not None:
            raise Garbled(f"{path}: .subckt {current[0]} has no .ends")
        self.devices = {}
        self.nets = {}
        self._expand(top, "", {}, [])

    def _touch(self, net, key, role):
        self.nets.setdefault(net, []).append((key, role))

    def _expand(self, elements, prefix, ports, stack):
        def net(name):
            if name in ("0", "gnd"):
                return "0"
            return ports.get(name, prefix + name)

        for words in elements:
            name = words[0]
            key = prefix + name
            kind = name[0]
            args = [w for w in words[1:] if "=" not in w and w != "params:"]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w and not w.startswith("="))
            if kind == "x":
                if len(args) < 2:
                    raise Garbled(f"instance {key}: no nets or no subcircuit")
                sub, nodes = args[-1], args[:-1]
                if sub in self.subckts:
                    _, pins, body = self.subckts[sub]
                    if len(nodes) != len(pins):
                        raise Garbled(f"instance {key}: {len(nodes)} nets for {sub}'s {len(pins)} ports")
                    if sub in stack:
                        raise Garbled(f"instance {key}: {sub} instantiates itself")
                    self._expand(body, key + ".", {p: net(n) for p, n in zip(pins, nodes)}, stack + [sub])
                elif MOS_MODEL.match(sub):
                    if len(nodes) != 4:
                        raise Garbled(f"MOS {key}: {len(nodes)} nets (drain, gate, source, body wanted)")
                    d, g, s_, b = (net(n) for n in nodes)
                    size = tuple(number(params.get(p, "1" if p in ("nf", "m", "mult") else "")) for p in ("w", "l", "nf", "m", "mult"))
                    if size[0] == "" or size[1] == "":
                        raise Garbled(f"MOS {key}: no w or l")
                    self.devices[key] = {"d": d, "g": g, "s": s_, "b": b, "model": sub, "size": size}
                    for role, n in zip("dgsb", (d, g, s_, b)):
                        self._touch(n, key, role)
                elif sub.startswith(KIT):
                    for n in nodes:
                        self._touch(net(n), key, "x")
                else:
                    raise Garbled(f"instance {key}: subcircuit {sub} is not defined in the netlist")
            elif kind == "m":
                raise Garbled(f"MOS {key} as an M line: the check reads kit devices (X lines)")
            elif kind == "c":
                if len(args) < 2:
                    raise Garbled(f"capacitor {key}: fewer than two nets")
                for n in args[:2]:
                    self._touch(net(n), key, "c")
            elif kind == "k":
                continue
            else:
                # anything else touches every word that could be a net (a value read as a
                # net can only keep a composite from being recognised)
                for n in args:
                    self._touch(net(n), key, "x")


def composite_inner(netlist, table):
    """{path: inner net} of the devices that are a series composite's source-end devices
    at one gain (TABLE: that gain's {path: values})."""
    inner = {}
    for node, touches in netlist.nets.items():
        if any(role not in ("d", "s", "c") for _, role in touches):
            continue
        keys = sorted({key for key, role in touches if role in ("d", "s")})
        if len(keys) < 2:
            continue
        devs = [netlist.devices[k] for k in keys]
        if len({(d["g"], d["b"], d["model"], d["size"]) for d in devs}) != 1:
            continue
        upper, lower = [], []
        for key, dev in zip(keys, devs):
            if dev["d"] == node and dev["s"] == node:
                break
            vds = table[key]["vds"] if key in table else float("nan")
            if not math.isfinite(vds) or vds == 0:
                break
            drain, source = (dev["d"], dev["s"]) if vds > 0 else (dev["s"], dev["d"])
            if drain == node:
                upper.append((key, source))
            else:
                lower.append((key, drain))
        else:
            far_up = {f for _, f in upper}
            far_low = {f for _, f in lower}
            if upper and lower and len(far_up) == 1 and len(far_low) == 1 and far_up != far_low:
                for key, _ in upper:
                    inner[key] = node
    return inner


def margins(tables, exempt, skip=frozenset(), skip_at=None):
    """[(margin V, path, gain)] over the devices that count, and the exempt patterns used.
    SKIP: paths not judged (shorted devices); SKIP_AT: {gain: paths} not judged at that
    gain (a series composite's inner devices)."""
    used = set()
    out = []
    skip_at = skip_at or {}
    for gain, devices in tables.items():
        for key, values in devices.items():
            hit = [p for p, gains, _ in exempt if gain in gains and matches(p, key)]
            if hit:
                used.update(hit)
                continue
            if key in skip or key in skip_at.get(gain, ()):
                continue
            vds, vdsat = values["vds"], values["vdsat"]
            if not (math.isfinite(vds) and math.isfinite(vdsat)):
                raise Garbled(f"{key} at {gain}: vds or vdsat not finite")
            out.append((abs(vds) - abs(vdsat), key, gain))
    return out, used


def analyse(deck, folder):
    exempt, report = read_deck(deck)
    tables = {g: read_show(os.path.join(folder, f"show_{g}.txt")) for g in GAINS}
    keys = [set(t) for t in tables.values()]
    if any(k != keys[0] for k in keys):
        raise Garbled("the three tables do not list the same devices")
    netlist = Netlist(os.path.join(folder, "run.sp"))
    mos = set(netlist.devices)
    if mos != keys[0]:
        lost = sorted(keys[0] - mos)[:5]
        extra = sorted(mos - keys[0])[:5]
        raise Garbled("the tables and the netlist do not list the same MOS devices"
                      + (f"; not in the netlist: {' '.join(lost)}" if lost else "")
                      + (f"; not in the tables: {' '.join(extra)}" if extra else ""))
    short = shorted(tables)
    inner = {g: composite_inner(netlist, tables[g]) for g in GAINS}
    rows, used = margins(tables, exempt, short, inner)
    if not rows:
        raise Garbled("no device left to judge")
    lines = []
    worst = min(rows)
    lines.append(f"* worst device: {worst[1]} at {worst[2]}, {1000 * worst[0]:.1f} mV")
    lines.append(f"sat_margin_min_mv = {1000 * worst[0]:.6g}")
    blocks = sorted({key.split(".")[1] for _, key, _ in rows if key.count(".") >= 2})
    for block in blocks:
        mine = [r for r in rows if r[1].split(".")[1] == block]
        w = min(mine)
        lines.append(f"* worst of {block}: {w[1]} at {w[2]}")
        lines.append(f"sat_{block}_mv = {1000 * w[0]:.6g}")
    for name, key, gain in report:
        if key not in tables[gain]:
            raise Garbled(f"report {name}: no device {key}")
        v = tables[gain][key]
        lines.append(f"{name}_mv = {1000 * (abs(v['vds']) - abs(v['vdsat'])):.6g}")
    for pattern, _, _ in exempt:
        if pattern not in used:
            lines.append(f"* note: exempt path {pattern} matched no device")
    lone = sorted(k for k in short if not any(matches(p, k) for p, _, _ in exempt))
    if lone:
        lines.append(f"* shorted (capacitor or dummy: no VDS, no current), not judged: {len(lone)}: "
                     + " ".join(lone))
    apart = {}
    for gain in GAINS:
        for key, node in inner[gain].items():
            if key in short or any(gain in gains and matches(p, key) for p, gains, _ in exempt):
                continue
            v = tables[gain][key]
            apart.setdefault(key, (node, []))[1].append((abs(v["vds"]) - abs(v["vdsat"]), gain))
    if apart:
        worst = min((m, key, g) for key, (_, ms) in apart.items() for m, g in ms)
        lines.append(f"* series composite, source-end devices (triode by design), not judged: {len(apart)}: "
                     + " ".join(f"{key}({apart[key][0]}:{','.join(g for _, g in apart[key][1])})"
                                for key in sorted(apart))
                     + f"; worst of them {worst[1]} at {worst[2]}, {1000 * worst[0]:.1f} mV")
    lines.append(f"* devices judged: {len({r[1] for r in rows})} of {len(keys[0])} at three gains")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: sat_margin.py DECK [FOLDER]", file=sys.stderr)
        return 1
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        for line in analyse(argv[1], folder):
            print(line)
    except Garbled as error:
        print(f"sat_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
