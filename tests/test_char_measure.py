# ----------------------------------------------------------------------------
# test_char_measure.py   waveform figures, picks and ngspice output
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy
import pytest

from yomdel import fixture, spice
from yomdel.char import cells as setup
from yomdel.char import measure, run
from yomdel.char.cells import CharError
from yomdel.char.measure import MeasureError, Waves

ROOT = Path(__file__).resolve().parents[1]
CELL = setup.cell("mcml_buf")

LOW, HIGH = 0.68, 1.20
SWING     = HIGH - LOW
TAU       = 0.3e-9
START     = 1.25e-9


# ----------------------------------------------------------------------------
# Synthetic edges
# ----------------------------------------------------------------------------

def waves(tau_p=TAU, tau_n=TAU, stop=10e-9, step=1e-12, drift=0.0):
    """an input ramp through 1.25 ns, and outputs that leave their levels there with time constants"""
    time = numpy.arange(0, stop, step)
    ramp = numpy.clip((time - 1e-9) / 0.5e-9, 0, 1)
    moving = numpy.clip(time - START, 0, None)
    p = LOW + SWING * (1 - numpy.exp(-moving / tau_p)) + drift * time / stop
    n = HIGH - SWING * (1 - numpy.exp(-moving / tau_n))
    supply = numpy.full(time.shape, -31e-6)
    return Waves(time, {"A": 0.8 + 0.4 * ramp, "A_N": 1.2 - 0.4 * ramp, "Y": p, "Y_N": n, "supply": supply,
                        "i_A": numpy.zeros(time.shape), "i_A_N": numpy.zeros(time.shape)})


def rising(found):
    return measure.edge(found, ("A", "A_N"), ("Y", "Y_N"), 0.8, 1.2, "supply", True, True)


def test_crossing_and_slew_by_hand():
    found = rising(waves())
    assert found.crossing_delay == pytest.approx(TAU * math.log(2), abs=0.05e-12)
    assert found.share == pytest.approx(0.5, abs=1e-4)
    assert found.slew_p == pytest.approx(TAU * math.log(4), abs=0.05e-12)
    assert found.slew_n == pytest.approx(TAU * math.log(4), abs=0.05e-12)


def test_slower_falling_side_moves_the_crossing_up():
    found = rising(waves(tau_n=2 * TAU))
    assert found.share > 0.55


def test_threshold_delay_by_hand():
    found = waves()
    delay = measure.threshold_delay(found, "Y", LOW, HIGH, 0.6, True, START)
    assert delay == pytest.approx(-TAU * math.log(0.4), abs=0.05e-12)


def test_output_still_moving_fails():
    # the last tenth of the segment moves by 1.1e-3 of the swing
    with pytest.raises(MeasureError, match="still moves"):
        rising(waves(drift=0.0011 * SWING / 0.1))


def test_output_just_settled_passes():
    rising(waves(drift=0.0009 * SWING / 0.1))


def test_output_that_never_crosses_fails():
    found = waves()
    found.columns["Y"] = numpy.full(found.time.shape, LOW)
    with pytest.raises(MeasureError):
        rising(found)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

NAMES = ["A", "B"]


def write(path, text):
    path.write_text(text)
    return str(path)


def good_rows(count=20):
    return "".join(f"{index * 1e-12:.6e} {index:.3f} {2 * index:.3f}\n" for index in range(count))


def test_waves_read_back(tmp_path):
    found = measure.read_waves(write(tmp_path / "w.txt", good_rows()), NAMES)
    assert found["B"][5] == pytest.approx(10.0)


@pytest.mark.parametrize("text", [
    "",
    good_rows(5),
    good_rows() + "1e-9 2.0\n",
    good_rows() + "1e-9 2.0 x\n",
    good_rows() + "1e-9 nan 3\n",
    good_rows() + "1e-15 2.0 3.0\n",
], ids=["empty", "short", "missing column", "word", "nan", "time backwards"])
def test_garbled_waves_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_waves(write(tmp_path / "w.txt", text), NAMES)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        measure.read_waves(str(tmp_path / "absent.txt"), NAMES)


def test_missing_grid_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        run.read_point(CELL, setup.corner("tt"), str(tmp_path), 0, setup.SLEWS[0], setup.LOADS[0])


def test_ngspice_log_without_a_figure_fails():
    log = "supply_one_a = 3.1e-05\ny_one_v = 1.2\n"
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.check(log, ["supply_one_a", "y_one_v", "y_n_one_v"])


def test_ngspice_log_with_an_error_fails():
    with pytest.raises(spice.SpiceError):
        spice.check("Error: unknown subckt: xcell mcml_buf\nsupply_one_a = 3.1e-05\n", ["supply_one_a"])


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(("A=0",), ("A=1",)), (("A=1",), ("A=0",))])
def test_slowest_side_state_in_both_orders(order):
    values = {order[0]: 210e-12, order[1]: 240e-12}
    assert run.slowest(values) == (order[1], 240e-12)
    values = {order[0]: 240e-12, order[1]: 210e-12}
    assert run.slowest(values) == (order[0], 240e-12)


def test_slowest_refuses_a_missing_figure():
    with pytest.raises(CharError):
        run.slowest({("B=0",): float("nan"), ("B=1",): 1e-12})
    with pytest.raises(CharError):
        run.slowest({})


def grid(value):
    return [[value] * len(setup.LOADS) for _ in setup.SLEWS]


def state(delay, slew):
    kinds = {kind: grid(0.0) for kind in run.TABLE_KINDS}
    kinds.update({"cell_rise": grid(delay), "rise_transition": grid(slew),
                  "cell_fall": grid(delay), "fall_transition": grid(slew)})
    return {"Y": kinds}


@pytest.mark.parametrize("order", [0, 1])
def test_merge_takes_slew_from_the_slowest_state(order):
    states = [(("B=0",), state(300e-12, 500e-12)), (("B=1",), state(320e-12, 400e-12))]
    if order:
        states.reverse()
    merged = run.merge_states(dict(states))
    assert merged["Y"]["cell_rise"][2][3] == 320e-12
    assert merged["Y"]["rise_transition"][2][3] == 400e-12


def test_median_refuses_nan():
    with pytest.raises(MeasureError):
        measure.median([0.55, float("nan"), 0.57], "share")
    assert measure.median([0.57, 0.55, 0.60, 0.56], "share") == pytest.approx(0.565)


# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

def square(low, high, half=1e-9, cycles=4):
    time = numpy.arange(0, 2 * half * cycles, 1e-12)
    level = numpy.where((time // half) % 2 == 0, high, low)
    return Waves(time, {"Y": level, "Y_N": level[::-1].copy()})


def test_levels_just_reached_pass():
    assert run.reaches_levels(square(1.2 - 0.401, 1.2 - 0.019), ["Y", "Y_N"], 1.2, 1e-9)


@pytest.mark.parametrize("low, high", [(1.2 - 0.399, 1.2 - 0.019), (1.2 - 0.401, 1.2 - 0.021)],
                         ids=["low just short", "high just short"])
def test_levels_just_missed_fail(low, high):
    assert not run.reaches_levels(square(low, high), ["Y", "Y_N"], 1.2, 1e-9)


def test_shortest_passing_half_period():
    halves = [1.0, 1.1, 1.2, 1.3]
    assert run.shortest_passing([False, True, True, True], halves) == (1.1, 1.0)
    assert run.shortest_passing([True, False, True, True], halves) == (1.2, 1.1)


@pytest.mark.parametrize("passes", [[True, True, True], [False, False, False], [False, True]])
def test_toggle_sweep_that_brackets_nothing_fails(passes):
    with pytest.raises(CharError):
        run.shortest_passing(passes, [1.0, 1.1, 1.2])


# ----------------------------------------------------------------------------
# Energy split
# ----------------------------------------------------------------------------

def test_pin_energies_add_up_at_any_loads():
    # rising Y carries +C dV, falling Y_N -C dV, and half the rest each
    found = run.pin_energies(1.2, 1e-15, {"Y": 60e-15 * 0.5, "Y_N": -2e-15 * 0.5})
    assert found["Y"] == pytest.approx(1.2 * (0.5 * (1e-15 - 29e-15) + 30e-15))
    assert found["Y_N"] == pytest.approx(1.2 * (0.5 * (1e-15 - 29e-15) - 1e-15))
    assert found["Y"] + found["Y_N"] == pytest.approx(1.2 * 1e-15)


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

def toml_fixture():
    with open(ROOT / "signoff" / "yomdel.toml", "rb") as handle:
        config = tomllib.load(handle)
    entries = [entry for entry in config["cell"] if entry["name"] == "mcml_buf"]
    assert len(entries) == 1
    return entries[0]["fixture"]


def test_toml_fixture_equals_the_module():
    assert toml_fixture().strip() == fixture.text()


def extracted(root, text=".subckt mcml_bias IREF VBN VBP VDD VSS\nR1 IREF VSS 1k\n.ends mcml_bias\n"):
    path = root / "build" / "extracted" / "mcml_bias.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_drawn_bias_wraps_the_extracted_netlist(tmp_path):
    with pytest.raises(fixture.FixtureError, match="no extracted mcml_bias"):
        fixture.bias_netlist(str(tmp_path))
    extracted(tmp_path)
    text = fixture.bias_netlist(str(tmp_path))
    assert ".subckt fixture_bias_cell IREF VBN VBP VDD VSS" in text
    assert ".ends fixture_bias_cell" in text
    assert "Xcell IREF VBN VBP VDD VSS fixture_bias_cell" in text
    assert ".subckt fixture_bias IREF VBN VBP VDD VSS" in text
    assert "mcml_bias IREF" not in text


def test_drawn_bias_keeps_the_extracted_port_order(tmp_path):
    extracted(tmp_path, ".subckt mcml_bias VDD VSS IREF VBP VBN\n.ends\n")
    assert "Xcell VDD VSS IREF VBP VBN fixture_bias_cell" in fixture.bias_netlist(str(tmp_path))


@pytest.mark.parametrize("text, error", [
    ("R1 a b 1k\n", "no subcircuit mcml_bias"),
    (".subckt mcml_bias IREF VBN VBP VDD VSS\nR1 IREF VSS 1k\n", "has no .ends"),
    (".subckt mcml_bias IREF VBN VDD VSS\n.ends\n", "has ports"),
    (".subckt mcml_bias IREF VBN VBP VDD VSS\n.ends\n.subckt mcml_bias IREF VBN VBP VDD VSS\n.ends\n", "twice"),
    ("* extracted\n+ IREF VBN VBP VDD VSS\n.subckt mcml_bias IREF VBN VBP VDD VSS\n.ends\n", "line 2 continues nothing"),
])
def test_garbled_extracted_bias_fails(tmp_path, text, error):
    extracted(tmp_path, text)
    with pytest.raises(fixture.FixtureError, match=error):
        fixture.bias_netlist(str(tmp_path))


def test_bias_file_is_rewritten_only_when_it_changes(tmp_path):
    extracted(tmp_path)
    path = Path(fixture.write(str(tmp_path)))
    stamp = path.stat().st_mtime_ns
    fixture.write(str(tmp_path))
    assert path.stat().st_mtime_ns == stamp
    assert fixture.missing(str(tmp_path)) == []
    assert fixture.missing(str(tmp_path / "other")) == [str(tmp_path / "other" / fixture.BIAS_NETLIST)]


def test_deck_include_is_anchored_at_the_root(tmp_path):
    assert f'.include "{tmp_path}/build/fixture/bias.spice"' in fixture.deck_lines(str(tmp_path))


def test_fixture_feeds_the_bias_from_its_own_supply_copy():
    lines = fixture.lines()
    assert "Ebias_vdd bias_vdd 0 VDD 0 1" in lines
    assert "Vbias_drop bias_vss bias_vss_copy -0.7m" in lines
    assert [line for line in lines if " VDD " in line] == ["Ebias_vdd bias_vdd 0 VDD 0 1"]


def test_deck_refuses_a_missing_netlist(tmp_path):
    from yomdel.char import decks
    with pytest.raises(CharError, match="no extracted netlist"):
        decks.common(CELL, setup.corner("tt"), str(tmp_path / "absent.spice"), "* models\n", "title")


def test_deck_refuses_a_fixture_whose_netlist_is_missing(tmp_path, monkeypatch):
    from yomdel.char import decks
    netlist = tmp_path / "mcml_buf.spice"
    netlist.write_text(".subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS\n.ends\n")
    monkeypatch.setattr(fixture, "missing", lambda: [str(tmp_path / fixture.BIAS_NETLIST)])
    with pytest.raises(CharError, match="the fixture needs"):
        decks.common(CELL, setup.corner("tt"), str(netlist), "* models\n", "title")


def test_deck_holds_the_fixture_verbatim(tmp_path, monkeypatch):
    from yomdel.char import decks
    monkeypatch.setattr(fixture, "missing", lambda: [])
    netlist = tmp_path / "mcml_buf.spice"
    netlist.write_text(".subckt mcml_buf A A_N Y Y_N VBN VBP VDD VSS\n.ends\n")
    lines = decks.common(CELL, setup.corner("tt"), str(netlist), "* models\n", "title")
    text = "\n".join(lines)
    assert "\n".join(fixture.text().splitlines()[:-1]) in text
    assert "Xcell A A_N Y Y_N vbn_pin vbp_pin VDD VSS mcml_buf" in lines


# ----------------------------------------------------------------------------
# Fingers joined in the fixture's bias
# ----------------------------------------------------------------------------

FINGERS = """.subckt mcml_bias IREF VBN VBP VDD VSS
X0 a g b VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.2p ps=1.5u w=0.9u l=2u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.3p pd=2u as=0.171p ps=1.28u w=0.9u l=2u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.2p ps=1.5u w=0.9u l=1u pre_layout=0
X3 a g b VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.2p ps=1.5u w=1.8u l=2u pre_layout=0
X4 a g b VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0 ps=0 w=0.9u l=2u pre_layout=0
X5 a g b VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0 ps=0 w=0.9u l=2u pre_layout=0
X6 VDD c VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0 ps=0 w=1u l=5u pre_layout=0
X7 VDD c VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=5u pre_layout=0
C0 a VSS 1f
.ends
"""


def devices_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] == "X" and "sg13_lv" in line}


def test_parallel_fingers_are_joined_with_summed_junctions(tmp_path):
    extracted(tmp_path, FINGERS)
    found = devices_of(fixture.bias_netlist(str(tmp_path)))
    # X1 is X0 with drain and source swapped, so its ad and as swap too
    assert "w=1.8e-06 ng=2 ad=3.42e-13 as=5e-13 pd=2.56e-06 ps=3.5e-06 l=2u" in found["X0"]
    assert "X1" not in found
    # another length, another finger width and model-computed junctions stay apart
    assert {"X2", "X3", "X4", "X5"} <= set(found)
    # a MOS capacitor's junctions are shorted, so its fingers join whatever their areas
    assert "w=2e-06 ng=2" in found["X6"] and "X7" not in found
    assert "C0 a VSS 1f" in fixture.bias_netlist(str(tmp_path))


def test_joining_can_be_left_out(tmp_path):
    extracted(tmp_path, FINGERS)
    assert len(devices_of(fixture.bias_netlist(str(tmp_path), join=False))) == 8


@pytest.mark.parametrize("line, error", [
    ("X9 a g b VSS sg13_lv_nmos w=0.9u l=2u m=2", "no m"),
    ("X9 a g b VSS sg13_lv_nmos l=2u", "needs w and l"),
    ("X9 a g b VSS sg13_lv_nmos w=0.9q l=2u", "cannot read the value"),
    ("X9 a g b VSS sg13_lv_nmos w=0.9u l=2u stray", "cannot read"),
])
def test_garbled_finger_fails(tmp_path, line, error):
    extracted(tmp_path, FINGERS.replace("C0 a VSS 1f", line))
    with pytest.raises(fixture.FixtureError, match=error):
        fixture.bias_netlist(str(tmp_path))


def bias_point(tmp_path, join):
    """VBN, VBP and the supply current of the fixture's bias at tt"""
    path = tmp_path / ("joined.spice" if join else "fingers.spice")
    path.write_text(fixture.bias_netlist(join=join))
    deck = "\n".join([
        "* fixture bias, fingers joined or not", spice.header(setup.corner("tt")).rstrip(), f'.include "{path}"',
        "Vvdd vdd 0 1.2", "Iref vdd iref 10u", "Xbias iref vbn vbp vdd 0 fixture_bias",
        ".control", "op", "let vbn_v = v(vbn)", "let vbp_v = v(vbp)", "let supply_a = -i(vvdd)",
        "print vbn_v vbp_v supply_a", ".endc", ".end"]) + "\n"
    return spice.run(deck, str(tmp_path / ("joined" if join else "fingers")), ("vbn_v", "vbp_v", "supply_a"))


def test_joined_fingers_keep_the_operating_point(tmp_path):
    # second simulation: the bias with every finger apart
    joined, fingers = bias_point(tmp_path, True), bias_point(tmp_path, False)
    assert joined["vbn_v"] == pytest.approx(fingers["vbn_v"], abs=0.1e-3)
    assert joined["vbp_v"] == pytest.approx(fingers["vbp_v"], abs=0.1e-3)
    assert joined["supply_a"] == pytest.approx(fingers["supply_a"], rel=1e-3)
