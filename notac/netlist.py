"""Values read from the project's SPICE netlists at run time (so that a bench never carries a
copy of a design value): SPICE numbers with scale suffixes and an instance's parameters."""
import re

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_UNITS = ("f", "v", "a", "h", "s", "ohm", "hz")
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")


class NetlistError(ValueError):
    """A netlist that a project tool cannot read."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comment and blank lines dropped. Raises
    NetlistError on a continuation line with nothing before it."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def spice_value(text):
    """'5.28p' -> 5.28e-12, '1meg' -> 1e6, '10uF' -> 1e-5 (a unit after the scale is allowed).
    Raises ValueError on anything else (an expression in braces, an empty string, letters that
    are neither a scale nor a unit, which SPICE itself would silently drop)."""
    t = str(text).strip().lower()
    m = _NUM.match(t)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SCALE[m.group(2)]
    if m.group(3) and m.group(3) not in _UNITS:
        # SPICE would ignore the letters; a design value read for a bench must not be misread
        raise ValueError(f"not a SPICE number with a known unit: {text!r}")
    return v


def instance_params(path, instance):
    """The name=value parameters of one instance line (continuation lines joined) of a netlist:
    {name: text}. Raises ValueError when the instance is absent or appears more than once."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    hits = [ln for ln in joined if ln.split() and ln.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise ValueError(f"{path}: instance {instance} found {len(hits)} times, expected once")
    params = {}
    for tok in hits[0].split()[1:]:
        if "=" in tok:
            k, v = tok.split("=", 1)
            params[k.lower()] = v
    return params


def instance_value(path, instance, name):
    """A numerical parameter of an instance, e.g. instance_value('spice/notac_channel.sp', 'XCORE',
    'cf') -> 5.28e-12. Raises ValueError when it is absent or not a plain number."""
    params = instance_params(path, instance)
    if name.lower() not in params:
        raise ValueError(f"{path}: {instance} has no parameter {name}")
    return spice_value(params[name.lower()])


_MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def subckt_block(text, name):
    """The '.subckt NAME ... .ends' block of a netlist text, continuation lines joined. Raises
    ValueError when it is absent or defined more than once."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    heads = [i for i, ln in enumerate(lines)
             if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
             and ln.split()[1].lower() == name.lower()]
    if len(heads) != 1:
        raise ValueError(f"subcircuit {name} found {len(heads)} times, expected once")
    for j in range(heads[0] + 1, len(lines)):
        tok = lines[j].split()
        if tok and tok[0].lower() == ".subckt":
            raise ValueError(f"subcircuit {name} is not closed before the next .subckt")
        if tok and tok[0].lower() == ".ends":
            return "\n".join(lines[heads[0]:j + 1])
    raise ValueError(f"subcircuit {name} is not closed")


def break_gates(block, new_name, net, gate_net):
    """A copy of a flat subcircuit block, renamed new_name, in which every MOS gate on `net` is
    moved to a new port `gate_net` (added after the ports, after `net` itself where that is an
    internal node); everything else on `net` (wiring
    capacitance, capacitor plates, switch terminals) stays there. A bench then puts a loop-gain
    probe between net and gate_net, as Tian's method wants it at the amplifier's gate.
    Raises ValueError when no MOS gate is on net, or gate_net already exists."""
    lines = block.splitlines()
    head = lines[0].split()
    ports = [t for t in head[2:] if "=" not in t]
    params = [t for t in head[2:] if "=" in t]
    body = "\n".join(lines[1:-1])
    if net not in ports and not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body):
        raise ValueError(f"{head[1]} has no node {net}")
    out, moved = [], 0
    for ln in lines[1:-1]:
        tok = ln.split()
        if any(t == gate_net for t in tok[1:]):
            raise ValueError(f"{head[1]} already has a node {gate_net}")
        # a kit MOS instance: name d g s b model ...
        if len(tok) >= 6 and tok[0][0].lower() == "x" and tok[5].lower() in _MOS_MODELS \
                and tok[2] == net:
            tok[2] = gate_net
            moved += 1
        out.append(" ".join(tok))
    if moved == 0:
        raise ValueError(f"{head[1]}: no MOS gate on {net} (a hierarchical netlist?)")
    extra = ([] if net in ports else [net]) + [gate_net]
    return "\n".join([" ".join([".subckt", new_name] + ports + extra + params)] + out +
                     [f".ends {new_name}"]), moved
