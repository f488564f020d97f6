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


def test_chain_order_and_units():
    print("reading the two-stage case")
    stages, buffer, units = dtc.plan(dtc.read_schematic(CASES / "dtc_two_stages.sp"))
    assert [(s["a"], s["n"]) for s in stages] == [("a1", "n1"), ("a2", "n2")]
    assert [b["out"] for b in buffer] == ["b1", "fbd"]
    assert [u["code"] for u in units] == [f"th{i}" for i in range(16)]
    assert units[0]["node"] == "n2" and units[1]["node"] == "n1"
    assert stages[1]["res"]["params"]["l"] == 2.0


def test_every_port_is_labelled(tmp_path):
    print("drawing the two-stage case")
    lib, top, stages, rows = dtc.build(small(tmp_path))
    names = {label.text for label in top.labels}
    assert names == {"fb", "fbd", "vdd", "vss"} | {f"th{i}" for i in range(16)}
    assert len(rows) == 2 and [node for node, _ in rows] == ["n1", "n2"]


def test_rows_keep_one_node(tmp_path):
    print("checking that a row holds the units of one node")
    lib, top, stages, rows = dtc.build(small(tmp_path))
    for node, members in rows:
        assert {m["node"] for m in members} == {node}
        assert len(members) == dtc.COLUMNS


def test_unfilled_row_fails(tmp_path):
    print("moving one unit to another node")
    path = small(tmp_path, lambda t: t.replace("xs0 n2 th0", "xs0 n1 th0"))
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


def test_switch_without_mim_fails(tmp_path):
    print("dropping one MIM unit")
    with pytest.raises(SystemExit):
        dtc.build(small(tmp_path, lambda t: t.replace("xc3 c3 vss", "* xc3 c3 vss")))
