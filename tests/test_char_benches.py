# ----------------------------------------------------------------------------
# test_char_benches.py   crossing and energy benches of the characteriser
# ----------------------------------------------------------------------------

import pytest

from yomdel.char import bench, cross, energy, liberty
from yomdel.char import cells as setup
from yomdel.char.cells import CharError

from test_char_liberty import CORNER, result

CELL = setup.cell("mcml_buf")


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "yomdel_tt.lib"
    path.write_text(liberty.text(CORNER, [result()], "test"))
    return liberty.read(str(path))


# ----------------------------------------------------------------------------
# Crossing bench
# ----------------------------------------------------------------------------

def crossings_of(library, pin="Y"):
    """crossings equal to the table, as a bench on a perfect Liberty would measure"""
    return {point: dict(values) for point, values in cross.liberty_delays(library, CELL, pin, bench.POINTS).items()}


def test_table_equal_to_the_crossing_gives_no_error(library):
    found = cross.errors(cross.liberty_delays(library, CELL, "Y", bench.POINTS), crossings_of(library))
    assert max(abs(value) for value in found.values()) < 1e-6


def test_rise_and_fall_exchanged_fail_the_crossing_bench(library):
    measured = crossings_of(library)
    swapped = {point: {"rise": values["fall"], "fall": values["rise"]} for point, values in measured.items()}
    found = cross.errors(cross.liberty_delays(library, CELL, "Y", bench.POINTS), swapped)
    assert max(abs(value) for value in found.values()) > 2


def test_n_output_is_compared_on_the_input_edge(library):
    table = cross.liberty_delays(library, CELL, "Y_N", bench.POINTS)
    direct = liberty.arc(library, "mcml_buf", "Y_N", "A", "cell_fall")
    slew, load = bench.POINTS[1]
    assert table[(slew, load)]["rise"] == pytest.approx(direct.at(slew, load) * 1e-9)


def test_missing_point_or_edge_fails(library):
    table = cross.liberty_delays(library, CELL, "Y", bench.POINTS)
    with pytest.raises(CharError):
        cross.errors(table, {(9, 9): {"rise": 1e-10, "fall": 1e-10}})
    with pytest.raises(CharError):
        cross.errors(table, {bench.POINTS[0]: {"rise": 1e-10}})
    with pytest.raises(CharError):
        cross.errors(table, {})


def test_figure_rounds_up_to_the_printed_digits():
    assert bench.printed_max(1.9994) == "2.000"
    assert bench.printed_max(2.0001) == "2.001"
    with pytest.raises(CharError):
        bench.printed_max(float("nan"))


# ----------------------------------------------------------------------------
# Energy bench
# ----------------------------------------------------------------------------

KEYS = [(case, edge) for case in energy.CASES for edge in ("rise", "fall")]


@pytest.mark.parametrize("factor", [1.2, 1 / 1.2])
def test_energy_ratio_in_both_orders(factor):
    measured = {key: 30e-15 for key in KEYS}
    table = {key: 30e-15 for key in KEYS}
    table[KEYS[1]] = 30e-15 * factor
    assert energy.ratio(table, measured) == pytest.approx(1.2)


def test_energy_of_opposite_sign_fails():
    measured = {key: 30e-15 for key in KEYS}
    table = dict(measured)
    table[KEYS[2]] = -30e-15
    with pytest.raises(CharError):
        energy.ratio(table, measured)


def test_energy_missing_or_zero_fails():
    measured = {key: 30e-15 for key in KEYS}
    with pytest.raises(CharError):
        energy.ratio({}, measured)
    with pytest.raises(CharError):
        energy.ratio(dict(measured), {})
    zero = dict(measured)
    zero[KEYS[0]] = 0.0
    with pytest.raises(CharError):
        energy.ratio(dict(measured), zero)


def test_energy_prediction_adds_both_pins(library):
    found = energy.predicted(library, CELL)
    heavy, light = len(setup.LOADS) - 1, 0
    rise = 3e-15 + 0.1e-15 * energy.SLEW + 1e-15 * heavy
    fall = -2e-15 + 0.1e-15 * energy.SLEW - 1e-15 * light
    assert found[((heavy, light), "rise")] == pytest.approx(rise + fall)


# ----------------------------------------------------------------------------
# Set-up from signoff's variables
# ----------------------------------------------------------------------------

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    values = {"SIGNOFF_NETLIST": str(tmp_path / "mcml_buf.spice"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_signoff_setting(tmp_path):
    given = bench.setting(environment(tmp_path))
    assert given.corner.name == "ss"
    assert given.library.endswith("build/lib/yomdel_ss.lib")
    assert given.header.startswith(".include")


@pytest.mark.parametrize("changes", [{"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "1.2"}, {"SIGNOFF_CORNER": "ff"},
                                     {"SIGNOFF_DIR": None}, {"SIGNOFF_VDD": "one"}],
                         ids=["no header", "other supply", "unknown corner", "no folder", "garbled supply"])
def test_broken_signoff_setting_fails(tmp_path, changes):
    with pytest.raises(CharError):
        bench.setting(environment(tmp_path, **changes))


def test_missing_signoff_header_fails(tmp_path):
    with pytest.raises(CharError, match="no header"):
        bench.setting(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice")))


def test_command_line_options_refused_under_signoff(tmp_path):
    with pytest.raises(CharError):
        bench.setting(environment(tmp_path), corner_name="tt")
