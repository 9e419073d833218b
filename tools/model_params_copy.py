#!/usr/bin/env python3
"""Copy the parameters of one model bench run (its model_params.json) to a committed file, with the
run named in it, for `make sine` and `make noise-sweep`.
Usage: tools/model_params_copy.py SRC DST RUN_NAME"""
import json
import sys

sys.path.insert(0, __file__.rsplit("/tools/", 1)[0])
from notac import model_run  # noqa: E402


def main(src, dst, run):
    corner, params = model_run.load_params(src)
    out = {"generated_by": "the model bench (benches/model/model_bench.py), copied by "
                           "tools/model_params_copy.py; do not edit by hand",
           "run": run, "corner": corner, "params": params}
    with open(dst, "w") as fh:
        json.dump(out, fh, indent=1)
        fh.write("\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
