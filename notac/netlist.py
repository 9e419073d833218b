"""Values read from the project's SPICE netlists at run time (so that a bench never carries a
copy of a design value): SPICE numbers with scale suffixes and an instance's parameters."""
import re

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_UNITS = ("f", "v", "a", "h", "s", "ohm", "hz")
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")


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
