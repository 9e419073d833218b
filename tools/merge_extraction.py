#!/usr/bin/env python3
"""Merge the parallel devices of Magic's flat extraction of a drawn cell.

Magic writes a device a finger: the drawn core's extraction holds 114 MOS and 101 cap_cmim,
36 of them shorted dummies. Each device costs the simulator its own evaluation, and each
cap_cmim an internal node (the kit's subcircuit puts 55 mohm in series with the top plate).
This writes the same circuit with parallel devices as one:

- MOS (sg13_hv_nmos/pmos, sg13_lv_nmos/pmos) that share d, g, s, b, model, l and every other
  parameter become one device: w, as, ad, ps, pd summed, ng the number of fingers summed. The
  kit's subcircuit passes w (the total width) and nf = ng to PSP, which takes w/nf as the finger
  width, so each finger keeps its width; as, ad, ps, pd given (not 0) go to PSP unchanged. The
  kit's PSP cards have swjunasym = 0, so the model is symmetric in d and s: a finger drawn with d
  and s the other way round joins its group with its as/ad and ps/pd exchanged, so that each
  net keeps its own junction area and perimeter.
- cap_cmim that share both plates (top plate first, as Magic writes it) become one of the
  summed area A and perimeter P: w + l = P/2, w*l = A. The kit's cap_cmim is CJ*w*l +
  CJSW*2*(w + l), so its capacitance is kept, and its mismatch scales with 1/sqrt(w*l), so the
  merged device draws the sigma of the fingers' sum. Summed rectangles always have such a w, l
  (sum of sqrt(a_i) >= sqrt(sum a_i)); a group where none exists stays as drawn.
- a cap_cmim with both plates on one net (a shorted dummy) is dropped: it holds no charge.
- a MOS with all four terminals on one net (a shorted dummy, such as the input pair's end
  dummies, gate, source, drain and well on tail) is dropped too: none of its charges can move.
  The match drops both kinds alike.
- every other capacitor is kept; those between the same two nets are summed into one.

Anything else in the netlist (another element or device kind, a malformed line) is refused.

usage: merge_extraction.py IN.spice OUT.spice [CELL]   (CELL: the subcircuit expected)
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notac.netlist import NetlistError, logical_lines  # noqa: E402

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL = "cap_cmim"
SUMMED = ("w", "as", "ad", "ps", "pd")   # summed over a MOS group; ng counts fingers
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$")


def value(text):
    """A SPICE number with its scale suffix (1.5u, 2e-15, 3meg); raises NetlistError."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def fmt(x, unit=""):
    """x in the unit of its suffix: fmt(2e-6, "u") is '2u'."""
    return f"{x / SCALE[unit]:.12g}{unit}" if unit else f"{x:.12g}"


def parse(text, cell=None):
    """(head, mos, mims, caps) of the one flat subcircuit in text.

    mos: dicts name, nets (d, g, s, b), model, params (str -> str); mims: name, nets (top,
    bottom), w, l; caps: name, nets, c (F)."""
    lines = logical_lines(text)
    head, body, done = None, [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            if head is not None:
                raise NetlistError(f"a second subcircuit (the input must be flat): {line}")
            if len(line.split()) < 3:
                raise NetlistError(f"subcircuit without ports: {line}")
            head = line
        elif low.startswith(".ends"):
            if head is None or done:
                raise NetlistError(".ends without .subckt")
            done = True
        elif low.startswith(".end"):
            continue
        elif head is None or done:
            raise NetlistError(f"line outside the subcircuit: {line}")
        else:
            body.append(line)
    if head is None:
        raise NetlistError("no subcircuit in the input")
    if not done:
        raise NetlistError("the subcircuit is not closed (.ends)")
    name = head.split()[1]
    if cell is not None and name != cell:
        raise NetlistError(f"subcircuit {name}, expected {cell}")
    mos, mims, caps = [], [], []
    for line in body:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "C":
            if len(tok) != 4:
                raise NetlistError(f"capacitor not of the form C n1 n2 value: {line}")
            caps.append({"name": tok[0], "nets": (tok[1], tok[2]), "c": value(tok[3])})
        elif kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1 + len(pos):]:
                if "=" not in t:
                    raise NetlistError(f"a node after a parameter: {line}")
                k, v = t.split("=", 1)
                if not k or not v:
                    raise NetlistError(f"empty parameter in: {line}")
                params[k.lower()] = v
            if not pos:
                raise NetlistError(f"instance without a subcircuit: {line}")
            model, nets = pos[-1], tuple(pos[:-1])
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"MOS without four terminals: {line}")
                for k in SUMMED + ("l",):
                    if k not in params:
                        raise NetlistError(f"MOS without {k}: {line}")
                    value(params[k])
                if len(set(nets)) == 1:
                    mos.append({"name": tok[0], "nets": nets, "model": model, "params": params,
                                "dummy": True})
                    continue
                if value(params["as"]) <= 0 or value(params["ad"]) <= 0:
                    raise NetlistError(f"MOS without its junction areas: {line}")
                value(params.get("ng", "1"))
                mos.append({"name": tok[0], "nets": nets, "model": model, "params": params})
            elif model == MIM_MODEL:
                if len(nets) != 2:
                    raise NetlistError(f"cap_cmim without two plates: {line}")
                if set(params) - {"w", "l"} or not {"w", "l"} <= set(params):
                    raise NetlistError(f"cap_cmim with parameters other than w and l: {line}")
                mims.append({"name": tok[0], "nets": nets,
                             "w": value(params["w"]), "l": value(params["l"])})
            else:
                raise NetlistError(f"device kind not known to the merge: {line}")
        else:
            raise NetlistError(f"element kind not known to the merge: {line}")
    return head, mos, mims, caps


def oriented(dev):
    """The device with d and s in name order, its as/ad and ps/pd following them."""
    d, g, s, b = dev["nets"]
    p = dict(dev["params"])
    if s < d:
        d, s = s, d
        p["as"], p["ad"] = p["ad"], p["as"]
        p["ps"], p["pd"] = p["pd"], p["ps"]
    return (d, g, s, b), p


def merge_mos(mos):
    """Groups of parallel MOS: list of (nets, model, params as numbers/strings, names)."""
    groups = {}
    for dev in mos:
        nets, p = oriented(dev)
        fixed = tuple(sorted((k, v) for k, v in p.items() if k not in SUMMED + ("ng",)))
        key = (nets, dev["model"], tuple((k, value(v) if k in ("l", "m") else v)
                                         for k, v in fixed))
        g = groups.setdefault(key, {"nets": nets, "model": dev["model"], "fixed": fixed,
                                    "sum": dict.fromkeys(SUMMED, 0.0), "ng": 0, "names": []})
        for k in SUMMED:
            g["sum"][k] += value(p[k])
        g["ng"] += int(round(value(p.get("ng", "1"))))
        g["names"].append(dev["name"])
    return list(groups.values())


def mim_shape(area, perimeter):
    """(w, l) of a rectangle of this area and perimeter, w >= l; None where none exists."""
    half = perimeter / 2.0
    disc = half * half - 4.0 * area
    if disc < -1e-9 * half * half:
        return None
    root = math.sqrt(max(disc, 0.0))
    return (half + root) / 2.0, (half - root) / 2.0


def merge_mims(mims):
    """(kept groups, dropped dummies). A group: nets, w, l, names (one device) or the fingers
    as drawn where no rectangle has their area and perimeter."""
    groups, dummies = {}, []
    for dev in mims:
        if dev["nets"][0] == dev["nets"][1]:
            dummies.append(dev)
            continue
        groups.setdefault(dev["nets"], []).append(dev)
    out = []
    for nets, devs in groups.items():
        area = sum(d["w"] * d["l"] for d in devs)
        perim = sum(2.0 * (d["w"] + d["l"]) for d in devs)
        shape = mim_shape(area, perim)
        if shape is None:
            out.extend({"nets": nets, "w": d["w"], "l": d["l"], "names": [d["name"]]}
                       for d in devs)
        else:
            out.append({"nets": nets, "w": shape[0], "l": shape[1],
                        "names": [d["name"] for d in devs]})
    return out, dummies


def merge_caps(caps):
    """Capacitors between the same two nets (either order) summed: list of (name, nets, c)."""
    groups = {}
    for c in caps:
        key = tuple(sorted(c["nets"]))
        if key in groups:
            groups[key][2] += c["c"]
        else:
            groups[key] = [c["name"], c["nets"], c["c"]]
    return [tuple(g) for g in groups.values()]


def merge(text, cell=None):
    """The merged netlist (text) of Magic's flat netlist text."""
    head, mos, mims, caps = parse(text, cell)
    mos_dummies = [m for m in mos if m.get("dummy")]
    mos = [m for m in mos if not m.get("dummy")]
    mos_groups = merge_mos(mos)
    mim_groups, dummies = merge_mims(mims)
    cap_groups = merge_caps(caps)
    name = head.split()[1]
    out = [f"* {name}: Magic's extraction with parallel devices merged (tools/merge_extraction.py)",
           f"* {len(mos)} MOS fingers -> {len(mos_groups)} devices and {len(mos_dummies)} shorted "
           f"dummies dropped; {len(mims)} cap_cmim -> "
           f"{len(mim_groups)} devices and {len(dummies)} shorted dummies dropped; "
           f"{len(caps)} capacitors -> {len(cap_groups)}",
           head]
    for g in mos_groups:
        s = g["sum"]
        params = [f"w={fmt(s['w'], 'u')}", f"l={dict(g['fixed'])['l']}", f"ng={g['ng']}",
                  f"as={fmt(s['as'], 'p')}", f"ad={fmt(s['ad'], 'p')}",
                  f"ps={fmt(s['ps'], 'u')}", f"pd={fmt(s['pd'], 'u')}"]
        params += [f"{k}={v}" for k, v in g["fixed"] if k != "l"]
        out.append(f"* {g['names'][0]}: {len(g['names'])} finger(s) {' '.join(g['names'])}")
        out.append(" ".join([g["names"][0], *g["nets"], g["model"], *params]))
    for g in mim_groups:
        out.append(f"* {g['names'][0]}: {len(g['names'])} unit(s) {' '.join(g['names'])}")
        out.append(f"{g['names'][0]} {g['nets'][0]} {g['nets'][1]} {MIM_MODEL} "
                   f"w={fmt(g['w'], 'u')} l={fmt(g['l'], 'u')}")
    if dummies or mos_dummies:
        out.append("* shorted dummies dropped: " + " ".join(d["name"] for d in mos_dummies + dummies))
    for cname, nets, c in cap_groups:
        out.append(f"{cname} {nets[0]} {nets[1]} {fmt(c)}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__.rsplit("usage: ", 1)[1])
        return 2
    try:
        with open(argv[1]) as fh:
            text = fh.read()
        merged = merge(text, argv[3] if len(argv) == 4 else None)
    except (OSError, NetlistError) as exc:
        sys.stderr.write(f"merge_extraction: {argv[1]}: {exc}\n")
        return 1
    with open(argv[2], "w") as fh:
        fh.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
