"""Tests of the datasheet's reading of a sign-off run (notac.datasheet)."""
import os

import pytest

from notac import datasheet as ds

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
RUN = os.path.join(CASES, "run")


def conf():
    return ds.read_config("config.toml", root=CASES)


def test_known_values_file():
    vals = ds.read_values(os.path.join(RUN, "spec", "values.csv"))
    assert len(vals) == 11
    v = vals[0]
    assert (v.row, v.corner, v.at, v.note, v.value, v.unit, v.netlist) == \
        ("span", "tt", (("imb_ff", "-50"),), "", 1.0053, "V", "schematic")
    sig = [v for v in vals if v.row == "comp_offset_sigma"][0]
    assert (sig.corner, sig.at, sig.note, sig.value) == ("tt", (), "sigma of 8 samples", 0.74)
    assert sig.where == "tt, sigma of 8 samples"
    assert vals[3].where == "slow_cold imb_ff=50"


@pytest.mark.parametrize("name", ["values_short_line.csv", "values_not_number.csv", "values_nan.csv",
                                  "values_bad_header.csv", "values_empty.csv", "values_bad_where.csv"])
def test_garbled_values_file_raises(name):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(os.path.join(CASES, name))


def test_missing_values_file_raises():
    with pytest.raises(OSError):
        ds.read_values(os.path.join(CASES, "no_such_run", "spec", "values.csv"))


def test_parse_where():
    assert ds.parse_where("tt imb_ff=-50 sample 3") == ("tt", (("imb_ff", "-50"),), "sample 3")
    assert ds.parse_where("tt imb_ff=50 sample 12, x") == ("tt", (("imb_ff", "50"),), "sample 12, x")
    for bad in ("tt imb_ff=50 sample", "tt sample x", "sample 1"):
        with pytest.raises(ds.DatasheetError):
            ds.parse_where(bad)
    assert ds.parse_where("fast_hot") == ("fast_hot", (), "")
    assert ds.parse_where("tt vdd=3.0 imb_ff=50, sigma of 2 samples") == \
        ("tt", (("vdd", "3.0"), ("imb_ff", "50")), "sigma of 2 samples")
    for bad in ["", "  , sigma", "vdd=3.0", "tt vdd"]:
        with pytest.raises(ds.DatasheetError):
            ds.parse_where(bad)


def test_config_follows_include():
    c = conf()
    assert [k["name"] for k in c["corners"]] == ["tt", "slow_cold"]
    # the included file's rows first, then the including file's
    assert list(c["specs"]) == ["span", "offset_cal", "offset_pretrim", "pm_integrating", "ota_current"]
    s = c["specs"]["span"]
    assert (s.min, s.max, s.unit, s.bench) == (0.90, 1.10, "V", "channel")
    assert c["specs"]["offset_pretrim"].stretch
    assert c["specs"]["ota_current"].limit_text() == "<= 60 uA"
    assert c["specs"]["span"].limit_text() == "0.9 to 1.1 V"
    assert c["specs"]["pm_integrating"].limit_text() == ">= 60 deg"
    assert "ota_dc" in c["benches"]


def test_missing_config_raises():
    with pytest.raises(OSError):
        ds.read_config("nokit.toml", root=CASES)


def test_margin_signs_and_sides():
    s = conf()["specs"]
    assert ds.margin(1.0053, s["span"]) == pytest.approx(0.0947)      # nearer the top
    assert ds.margin(0.943, s["span"]) == pytest.approx(0.043)        # nearer the bottom
    assert ds.margin(1.15, s["span"]) == pytest.approx(-0.05)         # missed: negative
    assert ds.margin(58.2196, s["ota_current"]) == pytest.approx(1.7804)
    assert ds.margin(83.8, s["pm_integrating"]) == pytest.approx(23.8)
    assert ds.margin(3.0, s["offset_pretrim"]) is None


def test_worst_in_both_orders():
    s = conf()["specs"]
    vals = [v for v in ds.read_values(os.path.join(RUN, "spec", "values.csv")) if v.row == "span"]
    for order in (vals, vals[::-1]):
        w = ds.worst(order, s["span"])
        assert (w.corner, w.value) == ("slow_cold", 0.943)
    # two-sided: the figure nearest the upper limit wins over one in the middle, both orders
    a = ds.Value("span", "tt", value=1.08)
    b = ds.Value("span", "tt", value=0.95)
    assert ds.worst([a, b], s["span"]) is a and ds.worst([b, a], s["span"]) is a
    # a signed row: -20 mV is worse than +4 mV of a +-25 mV window, both orders
    c = ds.Value("offset_cal", "tt", value=-20.0)
    d = ds.Value("offset_cal", "tt", value=4.0)
    assert ds.worst([c, d], s["offset_cal"]) is c and ds.worst([d, c], s["offset_cal"]) is c
    # no limit: the largest magnitude, both orders
    e = ds.Value("offset_pretrim", "tt", value=-125.7)
    f = ds.Value("offset_pretrim", "tt", value=139.1)
    assert ds.worst([e, f], s["offset_pretrim"]) is f and ds.worst([f, e], s["offset_pretrim"]) is f
    with pytest.raises(ds.DatasheetError):
        ds.worst([], s["span"])


def test_by_corner_keeps_each_corner():
    s = conf()["specs"]
    vals = ds.read_values(os.path.join(RUN, "spec", "values.csv"))
    got = ds.by_corner(vals, s["span"])
    assert list(got) == ["tt", "slow_cold"]
    assert [v.value for v in got["tt"]] == [1.0053, 0.996]
    # 1.0053 V is 0.0947 V from 1.10, 0.996 V is 0.096 V from 0.90
    assert ds.worst(got["tt"], s["span"]).value == 1.0053


def test_status_from_signoffs_table():
    st = ds.read_status(os.path.join(RUN, "spec", "table.md"))
    assert st["span row"] == "met on the schematic"
    assert len(st) == 2
    with pytest.raises(OSError):
        ds.read_status(os.path.join(CASES, "nokit", "table.md"))
    with pytest.raises(ds.DatasheetError):
        ds.read_status(os.path.join(CASES, "values_bad_header.csv"))


def test_cell_views_and_source_words():
    v = ds.bench_views(RUN, "ota_loop")
    # notac_inv follows notac_sh as its subcell, without a comment of its own: not listed
    assert v == {"notac_core": "extracted", "notac_tg": "schematic", "notac_sh": "schematic"}
    assert ds.source_text(v) == "extracted notac_core; other blocks schematic"
    v2 = ds.bench_views(RUN, "ota_dc")
    assert v2 == {"notac_ota": "schematic"}
    assert ds.source_text(v2) == "schematic"
    assert ds.source_text({"notac_core": "mixed"}).startswith("mixed")
    with pytest.raises(ds.DatasheetError):
        ds.bench_views(RUN, "channel")           # no run of it in the case
    with pytest.raises(ds.DatasheetError):
        ds.cell_views(os.path.join(CASES, "cells_unnamed.spice"))
    # signoff writes a cell's subcells before its own .subckt: listed neither way
    assert ds.cell_views(os.path.join(CASES, "cells_subcells_first.spice")) == \
        {"notac_sh": "schematic", "notac_core": "extracted"}
    # the project's own extraction (the merged netlist) is named in two words, and its comment is
    # followed by the plain one that names the same cell: it stays extracted
    assert ds.cell_views(os.path.join(CASES, "cells_extracted_by_project.spice")) == \
        {"notac_core": "extracted", "notac_lsh1": "schematic"}


def test_replace_between_markers():
    text = "a\n<!-- B -->\nold\n<!-- E -->\nz\n"
    assert ds.replace_between(text, "<!-- B -->", "<!-- E -->", "new") == "a\n<!-- B -->\nnew\n<!-- E -->\nz\n"
    for bad in ["a\n<!-- B -->\nold\n", "<!-- E -->\n<!-- B -->\n", "<!-- B --><!-- B --><!-- E -->"]:
        with pytest.raises(ds.DatasheetError):
            ds.replace_between(bad, "<!-- B -->", "<!-- E -->", "new")


def test_run_folder_names():
    corners = ["tt", "slow_cold", "fast_hot"]
    keys = ["imb_ff", "vdd"]
    assert ds.parse_run_folder("tt_imb_ff_-50_sample_1", corners, keys) == ("tt", (("imb_ff", "-50"),), "sample 1")
    assert ds.parse_run_folder("slow_cold_imb_ff_50", corners, keys) == ("slow_cold", (("imb_ff", "50"),), "")
    assert ds.parse_run_folder("slow_cold_vdd_3.0", corners, keys) == ("slow_cold", (("vdd", "3.0"),), "")
    assert ds.parse_run_folder("fast_hot", corners, keys) == ("fast_hot", (), "")
    for bad in ["nokit_imb_ff_50", "tt_temp_85", "tt_imb_ff_", "ttx"]:
        with pytest.raises(ds.DatasheetError):
            ds.parse_run_folder(bad, corners, keys)


def test_printed_figures():
    text = "offset_mv = -0.7512\nnoise line\nspan_v = 1.00531\n  trim_code = 43\n"
    assert ds.read_printed(text) == {"offset_mv": -0.7512, "span_v": 1.00531, "trim_code": 43.0}
    for bad in ["span_v = 1.0\nspan_v = 1.1\n", "span_v = x1\n", "span_v = nan\n"]:
        with pytest.raises(ds.DatasheetError):
            ds.read_printed(bad)


def test_crossing_points():
    corners = conf()["corners"]
    results = {
        "noise/a": {"bench": "noise", "rc": 0, "cond": {"process": "ss", "vdd": 3.0, "temp": -40, "cap": "bcs"},
                    "figures": {"noise_mg": [0.38]},
                    "base": {"key": "slow_cold_vdd3.0", "figures": {"noise_mg": [0.37]},
                             "command": "signoff sim x noise --corner slow_cold --samples 0 --at vdd=3.0"}},
        "noise/b": {"bench": "noise", "rc": 1, "cond": {"process": "ss", "vdd": 3.0, "temp": 85},
                    "figures": {},
                    "base": {"key": "slow_cold_vdd3.0", "figures": {"noise_mg": [0.37]},
                             "command": "signoff sim x noise --corner slow_cold --samples 0 --at vdd=3.0"}},
        "noise/c": {"bench": "noise", "rc": 0, "cond": {"process": "tt", "vdd": 3.3, "temp": 85},
                    "figures": {"noise_mg": [0.45]},
                    "base": {"key": "tt_temp85", "figures": {"noise_mg": [0.44]},
                             "command": "signoff sim x noise --corner tt --at temp=85"}},
        "ota_dc/a": {"bench": "ota_dc", "rc": 0, "cond": {"process": "ss", "vdd": 3.0, "temp": -40},
                     "figures": {"iq_ua": [57.0]}},
    }
    pts = ds.crossing_points(results, corners, "noise", "noise_mg")
    assert pts == [("crossing", {"process": "ss", "vdd": 3.0, "temp": -40}, [0.38]),
                   ("base", {"process": "ss", "vdd": 3.0, "temp": -40.0}, [0.37]),
                   ("crossing", {"process": "tt", "vdd": 3.3, "temp": 85}, [0.45]),
                   ("base", {"process": "tt", "vdd": 3.3, "temp": 85.0}, [0.44])]
    assert ds.crossing_points(results, corners, "ota_dc", "dc_gain_min_db") == []
    bad = {"noise/x": dict(results["noise/a"], base={"key": "k", "figures": {"noise_mg": [1.0]},
                                                     "command": "signoff sim x noise --corner nokit"})}
    with pytest.raises(ds.DatasheetError):
        ds.crossing_points(bad, corners, "noise", "noise_mg")
