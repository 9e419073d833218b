"""Running ngspice from a command bench: the run folder's start-up file, one batch run with its
log kept, and the figures it printed."""
import os
import re
import subprocess

from notac import step


class RunError(RuntimeError):
    """ngspice failed, or a figure the bench needs was not printed."""


def spiceinit(d):
    """ngspice start-up file in the run folder: one thread, the kit's compiled models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{m}.osdi" for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def run(d, name, text, figures, timeout=900):
    """Write NAME.sp into d, run it in batch, keep NAME_ngspice.log, and return the figures
    (name = value lines) listed; RunError on a failed run or a missing or non-finite figure."""
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                       timeout=timeout)
    log = r.stdout + r.stderr
    with open(os.path.join(d, name + "_ngspice.log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I) or "fatal" in log.lower():
        raise RunError(f"ngspice failed on {name}.sp (exit {r.returncode}); see {d}/{name}_ngspice.log")
    try:
        return step.read_figures(log, figures)
    except step.StepError as exc:
        raise RunError(f"{name}.sp: {exc}") from exc


def bench_env(need_temp=False):
    """SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (and SIGNOFF_TEMP) from the environment."""
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"] + (["SIGNOFF_TEMP"] if need_temp else [])
    vals = [os.environ.get(k) for k in keys]
    if not all(vals):
        raise RunError(", ".join(keys) + " must be set")
    return vals
