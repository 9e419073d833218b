"""The logic's benches in Icarus: the self-checking bench around the model and the reset test.

Compiles and runs, from the project's root,
  tests/rtl/notac_logic_tb.sv  (rtl/notac_ctrl.sv driving model/notac_model.sv; checks counted)
  tests/rtl/notac_reset_tb.sv  (every output of the logic, x or z after reset)
and prints the three figures of the bench `logic`:
  failures = N        failed checks of the self-checking bench
  checks = M          checks that it made
  reset_unknowns = U  output bits unknown after reset

The logs are read strictly: each figure line once, a whole number; the bench's FAIL lines as many as
its failures; the reset test's sample count above zero. A compile error, a crash (non-zero exit of
vvp), a time-out, a missing or garbled figure raises LogicError, and the command exits 1 with no
figure printed.

    python3 -m notac.logic [WORK]   (WORK: $SIGNOFF_DIR, else build/logic)
"""
import os
import re
import subprocess
import sys

MODEL = "model/notac_model.sv"
RTL = "rtl/notac_ctrl.sv"
BENCHES = {
    "logic_tb": "tests/rtl/notac_logic_tb.sv",
    "reset_tb": "tests/rtl/notac_reset_tb.sv",
}
# wall-clock limits of one vvp run, in seconds (measured: 21 s and 1 s), inside the bench's 5 minutes
TIMEOUTS = {"logic_tb": 240, "reset_tb": 60}

_FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
_COUNT = re.compile(r"^\d+$")


class LogicError(RuntimeError):
    """A logic bench did not compile, did not run to its end, or printed what can't be read."""


def _figures(text, names, where):
    """The named 'name = count' lines of a log, each exactly once, as whole numbers."""
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        name, value = m.group(1), m.group(2).strip()
        if name in found:
            raise LogicError(f"{where}: {name} printed twice")
        if not _COUNT.match(value):
            raise LogicError(f"{where}: {name} = {value!r} is not a whole number")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise LogicError(f"{where}: no {', '.join(missing)} line (a run cut short?)")
    return found


def parse_bench(text, where="logic bench"):
    """failures and checks of tests/rtl/notac_logic_tb.sv's log."""
    found = _figures(text, ("failures", "checks"), where)
    fails = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if fails != found["failures"]:
        raise LogicError(f"{where}: {fails} FAIL lines against failures = {found['failures']}")
    if found["checks"] == 0:
        raise LogicError(f"{where}: no check made")
    if found["failures"] > found["checks"]:
        raise LogicError(f"{where}: more failures than checks")
    return found["failures"], found["checks"]


def parse_reset(text, where="reset test"):
    """reset_unknowns of tests/rtl/notac_reset_tb.sv's log."""
    found = _figures(text, ("reset_samples", "reset_unknowns"), where)
    if found["reset_samples"] == 0:
        raise LogicError(f"{where}: no output was looked at")
    fails = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if fails != found["reset_unknowns"]:
        raise LogicError(f"{where}: {fails} FAIL lines against reset_unknowns = {found['reset_unknowns']}")
    return found["reset_unknowns"]


def _run(cmd, log, timeout, where):
    try:
        res = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=timeout)
    except FileNotFoundError as exc:
        raise LogicError(f"{where}: {cmd[0]} not found") from exc
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout.decode() if isinstance(exc.stdout, bytes) else (exc.stdout or "")
        with open(log, "w") as fh:
            fh.write(out)
        raise LogicError(f"{where}: time-out after {timeout} s (log {log})") from exc
    with open(log, "w") as fh:
        fh.write(res.stdout)
    if res.returncode != 0:
        raise LogicError(f"{where}: exit {res.returncode} (log {log})")
    return res.stdout


def run(work):
    """Compile and run both benches in WORK; return (failures, checks, reset_unknowns)."""
    os.makedirs(work, exist_ok=True)
    logs = {}
    for name, bench in BENCHES.items():
        for src in (MODEL, RTL, bench):
            if not os.path.isfile(src):
                raise LogicError(f"{name}: {src} not found (run from the project's root)")
        exe = os.path.join(work, name)
        _run(["iverilog", "-g2012", "-Wall", "-o", exe, MODEL, RTL, bench],
             os.path.join(work, name + ".compile.log"), 120, f"{name}: iverilog")
        logs[name] = _run(["vvp", "-n", exe], os.path.join(work, name + ".log"),
                          TIMEOUTS[name], f"{name}: vvp")
    failures, checks = parse_bench(logs["logic_tb"])
    unknowns = parse_reset(logs["reset_tb"])
    return failures, checks, unknowns


def main(argv):
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    try:
        failures, checks, unknowns = run(work)
    except LogicError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    print("# logic: RTL (rtl/notac_ctrl.sv) with the real-number model, in Icarus")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
