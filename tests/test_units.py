# ----------------------------------------------------------------------------
# test_units.py   unit devices of the schematics against yomdel.sizing
# ----------------------------------------------------------------------------

import os

import pytest

from yomdel import sizing, units

ROOT      = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BIAS      = os.path.join(ROOT, "cells", "mcml_bias.cdl")


def schematic():
    with open(BIAS) as handle:
        return handle.read()


def changed(old, new):
    text = schematic()
    assert text.count(old) == 1
    return text.replace(old, new)


def line_of(name):
    return next(line for line in schematic().splitlines() if line.split()[:1] == [name])


# ----------------------------------------------------------------------------
# The bias schematic
# ----------------------------------------------------------------------------

def test_bias_schematic_follows_sizing():
    assert units.differences(schematic(), "mcml_bias") == []


def test_units_are_the_library_choice():
    assert units.TAIL is sizing.DEFAULT_TAIL
    assert units.LOAD is sizing.DEFAULT_LOAD


def test_every_unit_device_is_read_from_the_schematic():
    drawn = units.devices(schematic(), "mcml_bias")
    assert set(units.expected("mcml_bias")) <= set(drawn)
    assert drawn["MRT"][0] == "sg13_lv_nmos"
    assert drawn["XRRL9"][0] == "rhigh"


def test_replica_holds_nine_unit_tails_and_nine_unit_loads():
    tail, load, resistor = sizing.DEFAULT_TAIL, sizing.DEFAULT_LOAD, sizing.DEFAULT_LOAD.resistor
    drawn = units.devices(schematic(), "mcml_bias")
    assert units.number(drawn["MRT"][1]["ng"]) == 9 * tail.fingers
    assert units.number(drawn["MRT"][1]["l"]) == pytest.approx(tail.l * 1e-6)
    assert units.number(drawn["MRP"][1]["w"]) == pytest.approx(9 * load.finger_w * 1e-6)
    resistors = [name for name, (model, _) in drawn.items() if model == "rhigh"]
    assert len(resistors) == 9
    for name in resistors:
        assert units.number(drawn[name][1]["l"]) == pytest.approx(resistor.l * 1e-6)
        assert units.number(drawn[name][1]["b"]) == resistor.b


def test_sizes_are_written_out():
    text = schematic()
    assert "{" not in text
    assert not any(line.lower().startswith(".param") for line in text.splitlines())


# ----------------------------------------------------------------------------
# Departures that must be found
# ----------------------------------------------------------------------------

def test_replica_tail_of_the_old_unit_is_found():
    old = line_of("MRT")
    faults = units.differences(changed(old, old.replace("w=32.4u", "w=16.2u").replace("ng=36", "ng=18")),
                               "mcml_bias")
    assert faults == ["MRT: w=16.2u, sizing gives 32.4u", "MRT: ng=18, sizing gives 36"]


def test_diode_stack_of_another_length_is_found():
    old = line_of("MDR3")
    faults = units.differences(changed(old, old.replace("l=2u", "l=1u")), "mcml_bias")
    assert faults == ["MDR3: l=1u, sizing gives 2u"]


def test_resistor_of_the_old_load_is_found():
    old = line_of("XRRL4")
    faults = units.differences(changed(old, old.replace("l=6.88u", "l=6.18u")), "mcml_bias")
    assert faults == ["XRRL4: l=6.18u, sizing gives 6.88u"]


def test_load_pmos_of_another_length_is_found():
    old = line_of("MSX")
    faults = units.differences(changed(old, old.replace("l=1u", "l=0.5u")), "mcml_bias")
    assert faults == ["MSX: l=0.5u, sizing gives 1u"]


def test_same_size_in_other_units_passes():
    old = line_of("MRP")
    assert units.differences(changed(old, old.replace("w=4.5u", "w=4500n")), "mcml_bias") == []


def test_missing_unit_device_is_found():
    faults = units.differences(changed(line_of("XRRL9") + "\n", ""), "mcml_bias")
    assert faults == ["XRRL9: missing"]


def test_extra_rhigh_is_found():
    old = line_of("XRRL9")
    faults = units.differences(changed(old, old + "\n" + old.replace("XRRL9", "XRRL10")), "mcml_bias")
    assert faults == ["XRRL10: an rhigh that is not a unit load resistor"]


def test_multiplier_is_found():
    old = line_of("XRRL1")
    faults = units.differences(changed(old, old + " m=9"), "mcml_bias")
    assert faults == ["XRRL1: m=9, a unit-built device is written out with m=1"]


def test_wrong_model_is_found():
    old = line_of("MAT")
    faults = units.differences(changed(old, old.replace("sg13_lv_nmos", "sg13_hv_nmos")), "mcml_bias")
    assert faults == ["MAT: model sg13_hv_nmos, sizing gives sg13_lv_nmos"]


def test_expression_is_not_a_size():
    old = line_of("MDL")
    faults = units.differences(changed(old, old.replace("ng=48", "ng={12*unit_tail_ng}")), "mcml_bias")
    assert faults == ["MDL: ng={12*unit_tail_ng} is not a number"]


def test_parameter_block_is_found():
    faults = units.differences(".PARAM unit_tail_w=0.9u\n" + schematic(), "mcml_bias")
    assert len(faults) == 1 and ".PARAM" in faults[0]


def test_continued_line_is_read():
    old = line_of("MRU")
    head, _, tail = old.partition(" ng=")
    assert units.differences(changed(old, f"{head}\n+ ng={tail}"), "mcml_bias") == []


def test_continued_line_after_a_comment_is_read():
    old = line_of("MRU")
    head, _, tail = old.partition(" ng=")
    assert units.differences(changed(old, f"{head}\n* a comment inside the statement\n+ ng={tail}"),
                             "mcml_bias") == []


@pytest.mark.parametrize("text, value", [("1.5u", 1.5e-6), ("2meg", 2e6), ("2m", 2e-3),
                                         ("3mil", 76.2e-6), ("4a", 4e-18), ("5f", 5e-15), ("1e-3", 1e-3),
                                         (".5", 0.5), ("-2k", -2e3), ("7", 7.0)])
def test_spice_values(text, value):
    assert units.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{w}", "u1", "", "1.2.3", "w*2", "1.5um", "0.9q"])
def test_expression_is_not_a_value(text):
    assert units.number(text) is None


# ----------------------------------------------------------------------------
# Schematics that cannot be read
# ----------------------------------------------------------------------------

def test_continuation_of_nothing_fails():
    with pytest.raises(units.UnitsError, match="line 2 continues nothing"):
        units.logical_lines("* title\n+ w=1u\n")


def test_schematic_without_the_cell_fails():
    with pytest.raises(units.UnitsError, match="no subcircuit mcml_bias"):
        units.differences(".SUBCKT other A B\n.ENDS\n", "mcml_bias")


def test_cell_without_ends_fails():
    with pytest.raises(units.UnitsError, match="no .ends"):
        units.differences(schematic().replace(".ENDS", ""), "mcml_bias")


def test_unlisted_cell_fails():
    with pytest.raises(units.UnitsError, match="no unit devices"):
        units.expected("mcml_buf")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_passes_the_bias_schematic(capsys):
    assert units.main([BIAS]) == 0
    assert capsys.readouterr().out == ""


def test_command_reports_a_stale_schematic(tmp_path, capsys):
    path = tmp_path / "mcml_bias.cdl"
    old = line_of("XRRL2")
    path.write_text(changed(old, old.replace("l=6.88u", "l=6.18u")))
    assert units.main([str(path)]) == 1
    assert "XRRL2: l=6.18u, sizing gives 6.88u" in capsys.readouterr().out


def test_missing_schematic_fails(tmp_path):
    assert units.main([str(tmp_path / "mcml_bias.cdl")]) == 1
