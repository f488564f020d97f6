# Converter layout script
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("dtc_layout", ROOT / "layout" / "dtc.py")
dtc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dtc)


def small(tmp_path, edit=None):
    text = (CASES / "dtc_two_stages.sp").read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "dtc.sp"
    path.write_text(text)
    return path


def test_units_apart_from_the_core():
    print("reading the two-stage case")
    core, units = dtc.split(dtc.read_schematic(CASES / "dtc_two_stages.sp"))
    assert [u["code"] for u in units] == [f"th{i}" for i in range(32)]
    assert units[0]["node"] == "n1" and units[1]["node"] == "n2"
    assert units[5]["cap"]["params"]["w"] == 3.5
    assert len(core) == 14 and all(d["kind"] != "nfet_01v8_lvt" for d in core)
    assert dtc.fingers(next(d for d in core if d["name"] == "xpu1")) == (4, 2.0)
    assert dtc.fingers(next(d for d in core if d["name"] == "xl1")) == (1, 0.42)


def test_every_port_is_labelled(tmp_path):
    print("drawing the two-stage case")
    lib, top, core, pairs = dtc.build(small(tmp_path))
    names = {label.text for label in top.labels}
    assert names == {"fb", "fbd", "vdd", "vss"} | {f"th{i}" for i in range(32)}
    assert [node for node, _ in pairs] == ["n1", "n2"]


def test_pairs_keep_one_node(tmp_path):
    print("checking that a pair of rows holds the units of one node")
    lib, top, core, pairs = dtc.build(small(tmp_path))
    for node, members in pairs:
        assert {m["node"] for m in members} == {node}
        assert len(members) == 2 * dtc.COLUMNS


def test_tracks_never_share_space():
    print("assigning tracks to overlapping and separate spans, in both orders")
    spans = {"a": (0.0, 5.0), "b": (4.0, 9.0), "c": (5.7, 8.0)}
    tracks, count = dtc.assign_tracks(spans)
    assert count == 2 and tracks["a"] == tracks["c"] != tracks["b"]
    spans = {"a": (5.7, 8.0), "b": (4.0, 9.0), "c": (0.0, 5.0)}
    tracks, count = dtc.assign_tracks(spans)
    assert count == 2 and tracks["a"] == tracks["c"] != tracks["b"]
    tracks, count = dtc.assign_tracks({"a": (0.0, 5.0), "b": (5.5, 8.0)})
    assert count == 2


def test_unfilled_pair_fails(tmp_path):
    print("moving one unit to another node")
    path = small(tmp_path, lambda t: t.replace("xs0 n1 th0", "xs0 n2 th0"))
    with pytest.raises(SystemExit):
        dtc.build(path)


def test_missing_or_garbled_schematic_fails(tmp_path):
    print("reading a missing, a garbled and a headless schematic")
    with pytest.raises(SystemExit):
        dtc.build(tmp_path / "none.sp")
    with pytest.raises(SystemExit):
        dtc.build(small(tmp_path, lambda t: t.replace("w=0.84", "w=0.8x4", 1)))
    with pytest.raises(SystemExit):
        dtc.build(small(tmp_path, lambda t: t.replace(".subckt dtc", ".subckt nokit_dtc")))


def test_switch_without_mim_or_wrong_body_fails(tmp_path):
    print("dropping one MIM unit, then tying a pull-up's body to vss")
    with pytest.raises(SystemExit):
        dtc.build(small(tmp_path, lambda t: t.replace("xc3 c3 vss", "* xc3 c3 vss")))
    with pytest.raises(SystemExit):
        dtc.build(small(tmp_path, lambda t: t.replace("xpu1 a1 f1 vdd vdd", "xpu1 a1 f1 vdd vss")))


def names(group):
    return [d["name"] for d in group]


def test_each_stage_has_its_own_group():
    print("grouping the two-stage case by stage")
    core, units = dtc.split(dtc.read_schematic(CASES / "dtc_two_stages.sp"))
    groups = dtc.stage_groups(core, ["n1", "n2"])
    assert names(groups[0]) == ["xl1", "xl2", "xfi1n", "xfi1p", "xpd1", "xpu1", "xr1"]
    assert names(groups[1]) == ["xbp", "xbn", "xfi2n", "xfi2p", "xpd2", "xpu2", "xr2"]


def test_clear_chain_sits_outermost_in_the_last_group():
    print("grouping the converter's own schematic")
    core, units = dtc.split(dtc.read_schematic(ROOT / "spice" / "dtc.sp"))
    groups = dtc.stage_groups(core, ["n1", "n2", "n3", "n4"])
    assert len(groups) == 4 and sum(len(g) for g in groups) == len(core)
    assert names(groups[0])[0] == "xpg1" and "xlt2" in names(groups[0])
    assert names(groups[3])[:2] == ["xrs3", "xrs4"] and names(groups[3])[-1] == "xr4"
    assert names(groups[1]) == ["xfi2n", "xfi2p", "xpd2", "xpu2", "xr2"]


def test_row_width_matches_the_drawn_row():
    print("drawing one group and comparing its width with the estimate")
    core, units = dtc.split(dtc.read_schematic(CASES / "dtc_two_stages.sp"))
    group = dtc.stage_groups(core, ["n1", "n2"])[1]
    lib = dtc.gdstk.Library("probe")
    cell, info = dtc.core_cell(lib, "probe", group, {"n2": 0.8, "n1": -dtc.row_width(group) - 2.0})
    assert abs(info["right"] - dtc.row_width(group)) < 1e-6
    assert info["spans"]["n2"][1] == pytest.approx(info["right"] + 0.8 + 0.25)
    assert info["spans"]["n1"][0] == pytest.approx(-2.25)


def test_stage_without_resistor_or_pull_up_fails():
    print("dropping a resistor, then a pull-up")
    core, units = dtc.split(dtc.read_schematic(CASES / "dtc_two_stages.sp"))
    with pytest.raises(SystemExit):
        dtc.stage_groups([d for d in core if d["name"] != "xr2"], ["n1", "n2"])
    with pytest.raises(SystemExit):
        dtc.stage_groups([d for d in core if d["name"] != "xpu1"], ["n1", "n2"])
