"""Building and running the real-number model (model/notac_model.sv with rtl/notac_ctrl.sv and
benches/model/notac_model_tb.sv) in Icarus with a set of parameters, for the model bench and the
make targets on the model (tools/model_sine.py, tools/model_noise_sweep.py)."""
import json
import os
import subprocess

from notac import model_params

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ("model/notac_model.sv", "rtl/notac_ctrl.sv", "benches/model/notac_model_tb.sv")
NSEL = {24: 0, 48: 1, 96: 2, 192: 3, 384: 4}


class ModelRunError(RuntimeError):
    """Icarus failed to build or run the model."""


def build(d, name, params):
    """Compile the model's bench with the parameters (name -> value) as -P overrides; returns the
    executable's path."""
    exe = os.path.join(d, name)
    cmd = ["iverilog", "-g2012", "-Wall", "-o", exe]
    for k, v in params.items():
        cmd.append(f"-Pnotac_model_tb.{k}={v}" if isinstance(v, int) else f"-Pnotac_model_tb.{k}={v:.9e}")
    cmd += [os.path.join(ROOT, p) for p in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelRunError(f"iverilog failed: {r.stdout}{r.stderr}")
    return exe


def run(exe, count, n=24, trim=32, dc=0.0, imb=0.0, extra=(), timeout=1800):
    """Run COUNT conversions at N = n; returns the held values (V) in order."""
    if n not in NSEL:
        raise ModelRunError(f"N = {n} is not one of {sorted(NSEL)}")
    args = [f"+nsel={NSEL[n]}", f"+trim={trim}", f"+dc={dc}", f"+imb={imb}", f"+conv={count}"]
    r = subprocess.run(["vvp", "-n", exe] + args + list(extra), capture_output=True, text=True,
                       timeout=timeout)
    if r.returncode != 0:
        raise ModelRunError(f"model run failed: {r.stdout[-2000:]}{r.stderr}")
    return model_params.read_held(r.stdout, count)


def search(exe, imb, dc, n=24, timeout=1800):
    """The logic's trim search on the model (+cal=1: six trials at N = 96 with the sensor at rest
    and imbalance imb fF), then one conversion at N = n and dC = dc fF on the latched code;
    returns (code, held value in V)."""
    if n not in NSEL:
        raise ModelRunError(f"N = {n} is not one of {sorted(NSEL)}")
    args = [f"+nsel={NSEL[n]}", "+cal=1", f"+dc={dc}", f"+imb={imb}", "+conv=1"]
    r = subprocess.run(["vvp", "-n", exe] + args, capture_output=True, text=True, timeout=timeout)
    if r.returncode != 0:
        raise ModelRunError(f"model run failed: {r.stdout[-2000:]}{r.stderr}")
    return model_params.read_code(r.stdout), model_params.read_held(r.stdout, 1)[0]


def load_params(path):
    """The parameters a model bench run wrote (model_params.json): (corner, params)."""
    with open(path) as fh:
        data = json.load(fh)
    if not isinstance(data, dict) or "params" not in data:
        raise model_params.ParamError(f"{path}: no parameters")
    return data.get("corner", ""), data["params"]
