# ----------------------------------------------------------------------------
# test_block.py   netlist and floorplan of the routed block
# ----------------------------------------------------------------------------

import copy
import os
import re
import subprocess
import sys
import tomllib

import pytest

from yomdel import block

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG  = os.path.join(ROOT, "signoff", "yomdel.toml")


def listed_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def renamed(cell, name):
    """a copy of a library cell under another name, as a second row cell"""
    lef = re.sub(rf"\b{cell.name}\b", name, cell.lef)
    schematic = f".SUBCKT {name} A A_N Y Y_N VBN VBP VDD VSS\nMT tail VBN VSS VSS sg13_lv_nmos m=1 w=10.8u l=2u ng=12\n.ENDS\n"
    return block.Cell(name, lef, schematic)


def config_with(tmp_path, cells):
    text = open(CONFIG).read()
    text = re.sub(r"^cells\s*=.*$", "cells     = [" + ", ".join(f'"{cell}"' for cell in cells) + "]", text, count=1,
                  flags=re.M)
    text = text.replace('include = "signoff/yomdel.limits.toml"', "")
    path = tmp_path / "yomdel.toml"
    path.write_text(text)
    return str(path)


def run(arguments):
    return subprocess.run([sys.executable, "-m", "yomdel.block"] + arguments, cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=ROOT), timeout=60)


@pytest.fixture(scope="module")
def cells():
    return block.library()


# ----------------------------------------------------------------------------
# Every listed row cell
# ----------------------------------------------------------------------------

def test_block_uses_every_listed_row_cell(cells):
    assert [cell.name for cell in cells] == listed_cells()
    text = block.build(cells).netlist.text()
    assert block.missing(text, cells) == []
    assert {cell.name for cell in cells if cell.row} <= block.masters(text)


def test_block_has_one_bias_and_ports(cells):
    netlist = block.build(cells).netlist
    assert [name for master, name, _ in netlist.instances if master == block.BIAS] == ["bias"]
    assert {"IREF", "A", "A_N"} <= set(netlist.inputs)
    assert {"Y", "Y_N"} <= set(netlist.outputs)
    assert set(netlist.inouts) == {"VDD", "VSS"}


def test_a_list_missing_a_cell_fails(cells):
    bias = next(cell for cell in cells if cell.name == block.BIAS)
    buf = next(cell for cell in cells if cell.name == "mcml_buf")
    listed = cells + [renamed(buf, "mcml_copy")]
    assert block.missing(block.build(listed).netlist.text(), listed) == []
    short = [cell for cell in listed if cell.name != "mcml_copy"]
    assert block.missing(block.build(short).netlist.text(), listed) == ["mcml_copy"]
    with pytest.raises(block.BlockError, match="no row cell to chain"):
        block.build([bias])
    with pytest.raises(block.BlockError, match=block.BIAS):
        block.build([buf])


@pytest.mark.parametrize("leave_out", ["mcml_bias", "mcml_buf"])
def test_command_fails_on_a_list_missing_a_cell(tmp_path, leave_out):
    config = config_with(tmp_path, [cell for cell in listed_cells() if cell != leave_out])
    result = run(["--config", config, "-o", str(tmp_path / "block.v"), "--settings", str(tmp_path / "block.mk"),
                  "--abstracts", str(tmp_path)])
    assert result.returncode == 1
    assert not (tmp_path / "block.v").exists()


def test_command_writes_netlist_settings_and_abstracts(tmp_path):
    result = run(["-o", str(tmp_path / "block.v"), "--settings", str(tmp_path / "block.mk"),
                  "--abstracts", str(tmp_path / "cells")])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "block.v").read_text()
    settings = (tmp_path / "block.mk").read_text()
    assert set(listed_cells()) <= block.masters(text)
    assert re.search(r"^export DIE_AREA\s+=", settings, re.M)
    assert set(re.search(r"^export YOMDEL_CELLS\s+=\s+(.*)$", settings, re.M).group(1).split()) == set(listed_cells())
    assert {path.name for path in (tmp_path / "cells").iterdir()} == {f"{cell}.lef" for cell in listed_cells()}


# ----------------------------------------------------------------------------
# Chain and floorplan
# ----------------------------------------------------------------------------

def test_chain_overflows_one_row_so_both_row_directions_hold_cells(cells):
    design = block.build(cells)
    chain = sum(cell.width for cell in design.order)
    assert chain > design.floorplan.width
    assert chain <= block.CHAIN_FILL * design.floorplan.chain_rows * design.floorplan.width
    assert design.floorplan.rows == 1 + design.floorplan.chain_rows >= 3


def test_floorplan_follows_the_bias_width(cells):
    for width in (1206.24, 1400.16, 1475.52, 2000.16):
        bias = copy.copy(next(cell for cell in cells if cell.name == block.BIAS))
        bias.width = width
        floorplan = block.build([bias] + [cell for cell in cells if cell.name != block.BIAS]).floorplan
        assert floorplan.width >= width + 2 * block.BIAS_SIDE
        assert floorplan.width / block.STRAP_PITCH == pytest.approx(round(floorplan.width / block.STRAP_PITCH))
        assert floorplan.width / block.SITE == pytest.approx(round(floorplan.width / block.SITE))
        core = floorplan.core
        assert core[0] / block.SITE == pytest.approx(round(core[0] / block.SITE))
        assert core[1] / 0.42 == pytest.approx(round(core[1] / 0.42))
        assert core[3] - core[1] == pytest.approx(floorplan.rows * block.ROW)


def test_tail_units_of_the_buffer(cells):
    assert next(cell for cell in cells if cell.name == "mcml_buf").tails == 3


def test_slice_rule_stops_a_long_chain(cells):
    bias = next(cell for cell in cells if cell.name == block.BIAS)
    narrow = renamed(next(cell for cell in cells if cell.name == "mcml_buf"), "mcml_narrow")
    narrow.width = bias.width / (block.SLICE_CELLS + 4)
    with pytest.raises(block.BlockError, match="slice rule"):
        block.build([bias, narrow])


# ----------------------------------------------------------------------------
# Router's abstracts
# ----------------------------------------------------------------------------

def rects(text, pin=None):
    if pin:
        text = re.search(rf"^\s*PIN\s+{pin}\s*$.*?^\s*END\s+{pin}\s*$", text, re.M | re.S).group(0)
    else:
        text = re.search(r"^\s*OBS\s*$.*?^\s*END\s*$", text, re.M | re.S).group(0)
    found, layer = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal3":
            found.append(tuple(float(value) for value in words[1:5]))
    return found


@pytest.mark.parametrize("name", ["mcml_buf", "mcml_bias"])
def test_abstract_keeps_every_track_as_metal(cells, name):
    cell = next(cell for cell in cells if cell.name == name)
    text = block.abstract(name, cell.lef)
    for pin in block.BIAS_NETS:
        (left, bottom, right, top), = rects(cell.lef, pin)
        window, = rects(text, pin)
        assert window[2] - window[0] == pytest.approx(block.WINDOW)
        assert left < window[0] < window[2] < right
        pieces = sorted([window] + [rect for rect in rects(text) if rect[1] == bottom and rect[3] == top])
        assert pieces[0][0] == left and pieces[-1][2] == right
        assert all(first[2] == pytest.approx(second[0]) for first, second in zip(pieces, pieces[1:]))
    assert block.read_lef(name, text)[1:3] == block.read_lef(name, cell.lef)[1:3]
    for pin in ("A", "IREF", "VDD", "VSS"):
        if pin in cell.pins:
            assert rects(text, pin) == rects(cell.lef, pin)


def test_abstract_refuses_a_track_in_pieces(cells):
    cell = next(cell for cell in cells if cell.name == "mcml_buf")
    broken = re.sub(r"(PIN VBN.*?RECT [^;]*;)", r"\1\n        RECT 0.000 1.160 1.000 1.360 ;", cell.lef, count=1,
                    flags=re.S)
    with pytest.raises(block.BlockError, match="VBN"):
        block.abstract(cell.name, broken)
