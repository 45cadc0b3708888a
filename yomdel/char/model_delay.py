# ----------------------------------------------------------------------------
# model_delay.py   Verilog model delays in Icarus against the Liberty
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

from yomdel.char import bench
from yomdel.char import cells as setup
from yomdel.char import liberty, verilog
from yomdel.char.cells import CharError
from yomdel.char.liberty import LibertyError

PROGRAM         = "python -m yomdel.char.model_delay"

# Icarus keeps 1 ps steps, and the writer rounds each Liberty entry to them
LIMIT_PS        = 1.0

# Each input edge waits far longer than any delay of the model
EDGE_NS         = 5
EDGES           = 4

LINE            = re.compile(r"^(\S+) ([01xz]) (\d+\.\d{4})$")


def testbench(cell):
    """a testbench that drives the input pair as complements and prints every edge"""
    p_in, n_in = cell.input_pair
    outputs = cell.output_pair
    connected = ", ".join(f".{pin}({pin})" for pin in (p_in, n_in) + outputs)
    lines = [
        "`timescale 1ns / 1ps",
        "",
        "module model_delay_tb;",
        f"  reg {p_in}, {n_in};",
        f"  wire {', '.join(outputs)};",
        "",
        f"  {cell.name} dut ({connected});",
        "",
    ]
    for pin in (p_in,) + outputs:
        lines.append(f'  always @({pin}) $display("{pin} %b %.4f", {pin}, $realtime);')
    lines += [
        "",
        "  initial begin",
        f"    {p_in} = 0; {n_in} = 1;",
        f"    repeat ({EDGES}) begin",
        f"      #{EDGE_NS} {p_in} = ~{p_in}; {n_in} = ~{n_in};",
        "    end",
        f"    #{EDGE_NS} $display(\"end x %.4f\", $realtime);",
        "    $finish(0);",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def simulate(cell, model, folder):
    """what the testbench printed under Icarus with specify delays on"""
    if not os.path.isfile(model):
        raise CharError(f"no model {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CharError(f"{tool} is not on the PATH")
    os.makedirs(folder, exist_ok=True)
    bench_path = os.path.join(folder, "model_delay_tb.v")
    with open(bench_path, "w") as handle:
        handle.write(testbench(cell))

    compiled = os.path.join(folder, "model_delay.vvp")
    for command in (["iverilog", "-gspecify", "-o", compiled, bench_path, model], ["vvp", "-n", compiled]):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise CharError(f"{command[0]} ended with {done.returncode}: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def edges(cell, printed):
    """(pin, edge, time in ns) of every change between known levels, in order"""
    pins = (cell.input_pair[0],) + cell.output_pair
    level = {}
    found = []
    ended = False
    for line in printed.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise CharError(f"unread line from the testbench: {line!r}")
        pin, value, time = match.group(1), match.group(2), float(match.group(3))
        if pin == "end":
            ended = True
            continue
        if pin not in pins or ended:
            raise CharError(f"unexpected line from the testbench: {line!r}")
        if level.get(pin) in ("0", "1"):
            if value not in ("0", "1"):
                raise CharError(f"{pin} went to {value} at {time:.4f} ns")
            if value != level[pin]:
                found.append((pin, "rise" if value == "1" else "fall", time))
        level[pin] = value
    if not ended:
        raise CharError("the testbench did not reach its end")
    return found


def delays(cell, found):
    """{(output, edge): [(input edge, delay in ns), ...]} from the last input edge before each output edge"""
    p_in = cell.input_pair[0]
    last = None
    measured = {(pin, edge): [] for pin in cell.output_pair for edge in ("rise", "fall")}
    for pin, edge, time in found:
        if pin == p_in:
            last = (edge, time)
        elif last is None:
            raise CharError(f"{pin} had a {edge} edge at {time:.4f} ns before any edge of {p_in}")
        else:
            measured[(pin, edge)].append((last[0], time - last[1]))
    return measured


def senses(cell):
    """the input edge that each output edge follows"""
    if cell.function != cell.input_pair[0]:
        raise CharError(f"{cell.name}: only a buffer of its input pair is modelled so far, not {cell.function}")
    out_p, out_n = cell.output_pair
    return {(out_p, "rise"): "rise", (out_p, "fall"): "fall", (out_n, "rise"): "fall", (out_n, "fall"): "rise"}


def entry(expected, pin, edge):
    """the Liberty delay of one output edge, from {pin: (rise, fall)}"""
    return expected[pin][0 if edge == "rise" else 1]


def worst_error(cell, measured, expected):
    """largest distance in ps between a simulated delay and its Liberty entry, with the arc it lies on"""
    follows = senses(cell)
    worst = None
    for (pin, edge), found in measured.items():
        if not found:
            raise CharError(f"{pin} never had a {edge} edge")
        reference = entry(expected, pin, edge)
        for input_edge, delay in found:
            if input_edge != follows[(pin, edge)]:
                raise CharError(f"{pin} {edge} followed a {input_edge} of {cell.input_pair[0]}, "
                                f"the Liberty arc follows a {follows[(pin, edge)]}")
            error = abs(delay - reference) * 1e3
            if worst is None or error > worst[0]:
                worst = (error, pin, edge, delay, reference)
    if worst is None:
        raise CharError("no arc was compared")
    return worst


def measure(cell, model, library_path, folder):
    library = liberty.read(library_path)
    expected = verilog.delays(library, cell)
    measured = delays(cell, edges(cell, simulate(cell, model, folder)))
    for (pin, edge), found in measured.items():
        if len(found) != EDGES // 2:
            raise CharError(f"{pin} had {len(found)} {edge} edges, not {EDGES // 2}")
    return measured, expected


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Verilog model delays in Icarus against the Liberty")
    parser.add_argument("cell")
    parser.add_argument("--model")
    parser.add_argument("--lib", default=os.path.join("lib", "yomdel_tt.lib"))
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)

    try:
        cell = setup.cell(arguments.cell)
        model = arguments.model or os.path.join("verilog", f"{cell.name}.v")
        folder = arguments.out or os.path.join("build", "bench", "model_delay")
        measured, expected = measure(cell, model, arguments.lib, folder)
        error, pin, edge, delay, reference = worst_error(cell, measured, expected)
        figure = bench.printed_max(error)
    except (CharError, LibertyError, OSError) as failure:
        print(f"{PROGRAM}: {failure}", file=sys.stderr)
        return 1

    for (arc_pin, arc_edge), found in sorted(measured.items()):
        given = entry(expected, arc_pin, arc_edge)
        simulated = ", ".join(f"{value * 1e3:.1f}" for _, value in found)
        print(f"{PROGRAM}: {arc_pin} {arc_edge}: model {simulated} ps, Liberty {given * 1e3:.2f} ps", file=sys.stderr)
    print(f"{PROGRAM}: worst {pin} {edge}, {delay * 1e3:.1f} ps against {reference * 1e3:.2f} ps", file=sys.stderr)
    print(f"error_ps = {figure}")
    if float(figure) > LIMIT_PS:
        print(f"{PROGRAM}: {cell.name} model misses the Liberty by more than {LIMIT_PS:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
