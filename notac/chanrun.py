"""Figures of one channel run from its logs (a `signoff sim` run folder of the channel bench).

The deck prints iavdd_ua in run.log; the post script (benches/channel_post.py) prints the held
figures in post.log, or a line starting with 'ERROR:' and exits non-zero when the trim search
decided against a held value. `summary` gives the figures that the channel crossing's report
records, and says what is missing or failed."""
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# the figures that the report records, in its order
REPORTED = ("offset_mv", "trim_code", "span_v", "search_margin_mv", "offset_pretrim_mv", "iavdd_ua")
TROUBLE = re.compile(r"timestep too small|XSPICE time is behind vtime|doAnalyses: .*abort|"
                     r"^\s*ERROR\b.*$", re.I | re.M)


def figures(text):
    """Every 'name = number' line, in order: name -> [values]. A value that is not a number is
    left out."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue
        figs.setdefault(m.group(1), []).append(val)
    return figs


def summary(run_log, post_log):
    """The reported figures (each the last value printed under its name) and a list of problems:
    a figure missing or printed more than once, an error of the post script, a solver message
    that voids or taints the run."""
    figs = figures(run_log)
    for k, v in figures(post_log).items():
        figs.setdefault(k, []).extend(v)
    out = {}
    problems = []
    for name in REPORTED:
        vals = figs.get(name, [])
        if len(vals) != 1:
            problems.append(f"{name} printed {len(vals)} times")
        if vals:
            out[name] = vals[-1]
    seen = set()
    for m in TROUBLE.finditer(run_log + "\n" + post_log):
        text = m.group(0).strip()[:200]
        if text not in seen:
            seen.add(text)
            problems.append(text)
    return out, problems
