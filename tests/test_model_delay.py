# ----------------------------------------------------------------------------
# test_model_delay.py   Verilog model delays in Icarus against the Liberty
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from yomdel.char import bench, liberty, model_delay, verilog
from yomdel.char import cells as setup
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError

ROOT    = Path(__file__).resolve().parents[1]
CELL    = setup.cell("mcml_buf")
MODEL   = ROOT / "verilog" / "mcml_buf.v"
LIBRARY = ROOT / "lib" / "yomdel_tt.lib"


def figure(model, folder):
    measured, expected = model_delay.measure(CELL, str(model), str(LIBRARY), str(folder))
    return float(bench.printed_max(model_delay.worst_error(CELL, measured, expected)[0]))


def planted(tmp_path, old, new, folder="planted"):
    """a copy of the committed model with one line changed"""
    text = MODEL.read_text()
    assert text.count(old) == 1
    path = tmp_path / folder / "mcml_buf.v"
    path.parent.mkdir()
    path.write_text(text.replace(old, new))
    return path


def specify_line(pin):
    return re.search(rf"\(A => {pin}\) = \((\d\.\d{{3}}), (\d\.\d{{3}})\);", MODEL.read_text())


def reference(pin, edge):
    return model_delay.entry(verilog.delays(liberty.read(str(LIBRARY)), CELL), pin, edge)


# ----------------------------------------------------------------------------
# Committed model
# ----------------------------------------------------------------------------

def test_committed_model_gives_the_liberty_delays(tmp_path):
    assert figure(MODEL, tmp_path) <= model_delay.LIMIT_PS


def test_every_arc_is_simulated_on_every_edge(tmp_path):
    measured, _ = model_delay.measure(CELL, str(MODEL), str(LIBRARY), str(tmp_path))
    assert sorted(measured) == [("Y", "fall"), ("Y", "rise"), ("Y_N", "fall"), ("Y_N", "rise")]
    assert all(len(found) == model_delay.EDGES // 2 for found in measured.values())


# ----------------------------------------------------------------------------
# Planted models
# ----------------------------------------------------------------------------

# The N output taken from the delayed P output, as the writer once did
def test_n_output_from_the_p_output_fails(tmp_path):
    path = planted(tmp_path, "assign Y_N = ~A;", "assign Y_N = ~Y;")
    assert figure(path, tmp_path / "run") > model_delay.LIMIT_PS


def test_swapped_rise_and_fall_fails(tmp_path):
    line = specify_line("Y_N")
    path = planted(tmp_path, line.group(0), f"(A => Y_N) = ({line.group(2)}, {line.group(1)});")
    assert figure(path, tmp_path / "run") > model_delay.LIMIT_PS


@pytest.mark.parametrize("pin, edge", [("Y", "rise"), ("Y_N", "fall")])
def test_one_picosecond_off_either_way(tmp_path, pin, edge):
    line = specify_line(pin)
    position = 1 if edge == "rise" else 2
    given = float(line.group(position))
    rounding = given - reference(pin, edge)
    step = 0.001 if rounding >= 0 else -0.001

    # Just past the limit: the entry's rounding plus one more step the same way
    values = [line.group(1), line.group(2)]
    values[position - 1] = f"{given + step:.3f}"
    path = planted(tmp_path, line.group(0), f"(A => {pin}) = ({values[0]}, {values[1]});")
    error = figure(path, tmp_path / "past")
    assert error == pytest.approx(1 + abs(rounding) * 1e3, abs=0.002)
    assert error > model_delay.LIMIT_PS

    # Just inside: one step the other way
    values[position - 1] = f"{given - step:.3f}"
    path = planted(tmp_path, line.group(0), f"(A => {pin}) = ({values[0]}, {values[1]});", "inside_model")
    assert figure(path, tmp_path / "inside") <= model_delay.LIMIT_PS


def test_wrong_sense_is_refused(tmp_path):
    path = planted(tmp_path, "assign Y_N = ~A;", "assign Y_N = A;")
    with pytest.raises(CharError, match="Y_N rise followed a rise of A"):
        figure(path, tmp_path / "run")


def test_an_output_that_never_moves_is_refused(tmp_path):
    path = planted(tmp_path, "assign Y_N = ~A;", "assign Y_N = 1'b0;")
    with pytest.raises(CharError, match="Y_N had 0 rise edges, not 2"):
        figure(path, tmp_path / "run")


# ----------------------------------------------------------------------------
# Worst of the arcs
# ----------------------------------------------------------------------------

EXPECTED = {"Y": (0.200, 0.170), "Y_N": (0.190, 0.160)}


def measured_with(changes):
    found = {("Y", "rise"): [("rise", 0.200)] * 2, ("Y", "fall"): [("fall", 0.170)] * 2,
             ("Y_N", "rise"): [("fall", 0.190)] * 2, ("Y_N", "fall"): [("rise", 0.160)] * 2}
    found.update(changes)
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_in_either_order(order):
    arcs = [(("Y", "fall"), [("fall", 0.1730)] * 2), (("Y_N", "rise"), [("fall", 0.1955)] * 2)]
    changes = dict(arcs if order == 0 else arcs[::-1])
    error, pin, edge, _, _ = model_delay.worst_error(CELL, measured_with(changes), EXPECTED)
    assert (pin, edge) == ("Y_N", "rise")
    assert error == pytest.approx(5.5)


@pytest.mark.parametrize("delays", [(0.1640, 0.1610), (0.1610, 0.1640)])
def test_worst_edge_of_one_arc_in_either_order(delays):
    changes = {("Y_N", "fall"): [("rise", value) for value in delays]}
    error, pin, edge, delay, _ = model_delay.worst_error(CELL, measured_with(changes), EXPECTED)
    assert (pin, edge, delay) == ("Y_N", "fall", 0.1640)
    assert error == pytest.approx(4.0)


def test_printed_figure_never_rounds_below_the_error():
    assert float(bench.printed_max(1.0004)) > 1


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    with pytest.raises(CharError, match="no model"):
        figure(tmp_path / "none.v", tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises((LibertyError, OSError)):
        model_delay.measure(CELL, str(MODEL), str(tmp_path / "none.lib"), str(tmp_path))


def test_model_that_does_not_compile_fails(tmp_path):
    path = planted(tmp_path, "endmodule", "endmodul")
    with pytest.raises(CharError, match="iverilog ended"):
        figure(path, tmp_path / "run")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="iverilog is not on the PATH"):
        figure(MODEL, tmp_path)


@pytest.mark.parametrize("printed, message", [
    ("A 1 5.0000\nY 1 5.2110\n", "did not reach its end"),
    ("A 1 5.0000\nY one 5.2110\nend x 25.0000\n", "unread line"),
    ("A 1 5.0000\nB 1 5.2110\nend x 25.0000\n", "unexpected line"),
    ("", "did not reach its end"),
])
def test_garbled_testbench_output_fails(printed, message):
    with pytest.raises(CharError, match=message):
        model_delay.edges(CELL, printed)


def test_output_going_unknown_fails():
    with pytest.raises(CharError, match="Y went to x at 5.2110"):
        model_delay.edges(CELL, "A 0 0.0000\nY 0 0.1710\nA 1 5.0000\nY x 5.2110\nend x 25.0000\n")


def test_output_edge_before_the_first_input_edge_fails():
    found = model_delay.edges(CELL, "A 0 0.0000\nY 0 0.1710\nY 1 2.0000\nA 1 5.0000\nend x 25.0000\n")
    with pytest.raises(CharError, match="before any edge of A"):
        model_delay.delays(CELL, found)


def test_an_arc_missing_an_edge_fails(tmp_path):
    path = planted(tmp_path, "assign Y = A;", "reg hold = 0;\n  always @(posedge A) hold <= ~hold;\n  assign Y = A & hold;")
    with pytest.raises(CharError, match="had 1 rise edges, not 2"):
        figure(path, tmp_path / "run")


def test_no_arc_compared_fails():
    with pytest.raises(CharError):
        model_delay.worst_error(CELL, {}, EXPECTED)


def test_command_prints_the_figure(tmp_path, capsys):
    assert model_delay.main(["mcml_buf", "--model", str(MODEL), "--lib", str(LIBRARY), "--out", str(tmp_path)]) == 0
    assert re.fullmatch(r"error_ps = \d+\.\d{3}\n", capsys.readouterr().out)


def test_command_fails_on_a_missing_model(tmp_path, capsys):
    assert model_delay.main(["mcml_buf", "--model", str(tmp_path / "none.v"), "--lib", str(LIBRARY),
                             "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_past_the_limit(tmp_path, capsys):
    path = planted(tmp_path, "assign Y_N = ~A;", "assign Y_N = ~Y;")
    assert model_delay.main(["mcml_buf", "--model", str(path), "--lib", str(LIBRARY), "--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == "error_ps = 49.880\n"
