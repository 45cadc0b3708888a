# ----------------------------------------------------------------------------
# mcml_buf.py   MCML buffer, Y = A
# ----------------------------------------------------------------------------

import math

from yomdel import frame, primitives
from yomdel import sizing
from yomdel import template as T
from yomdel.geometry import METAL_MIN_LENGTH, METAL_WIDTH, VIA_ENDCAP, VIA_SIZE, snap

NAME = "mcml_buf"
PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS")
PORT_KINDS = {
    "A":   "input",
    "A_N": "input",
    "Y":   "output",
    "Y_N": "output",
    "VBN": "bias",
    "VBP": "bias",
    "VDD": "power",
    "VSS": "ground",
}
MARGIN = 0.30


def on_grid(x, low, high):
    """pin track nearest x that stays within low..high"""
    tracks = [i * T.PIN_GRID for i in range(math.ceil(low / T.PIN_GRID), math.floor(high / T.PIN_GRID) + 1)]
    if not tracks:
        raise ValueError(f"no pin track between {low:.3f} and {high:.3f}")
    return snap(min(tracks, key=lambda track: abs(track - x)))


def m2_horizontal(canvas, x0, x1, y):
    canvas.rect("Metal2.drawing", min(x0, x1) - VIA_SIZE / 2 - VIA_ENDCAP, y - METAL_WIDTH / 2,
                max(x0, x1) + VIA_SIZE / 2 + VIA_ENDCAP, y + METAL_WIDTH / 2)


def m2_vertical(canvas, x, y0, y1, grow="up"):
    """a vertical run, stretched to the least length that the area rule allows"""
    low = min(y0, y1) - METAL_WIDTH / 2
    high = max(y0, y1) + METAL_WIDTH / 2
    if grow == "up":
        high = max(high, low + METAL_MIN_LENGTH)
    else:
        low = min(low, high - METAL_MIN_LENGTH)
    canvas.rect("Metal2.drawing", x - METAL_WIDTH / 2, low, x + METAL_WIDTH / 2, high)


def build(canvas, current=30e-6, least_swing=sizing.DEFAULT_SWING):
    sizes = sizing.Sizes(current, least_swing)

    # Tail, then the pair sharing the tail's last drain column
    tail = primitives.tail(canvas, MARGIN, sizes.units)
    pair_x = snap(tail.right - primitives.SHARED_OVERLAP)
    probe = primitives.Strip("nmos", pair_x, T.NMOS_BAND[0], sizing.PAIR_FINGER_W, sizing.PAIR_L,
                             2 * sizes.pair_fingers)
    half = sizes.pair_fingers
    left_low, left_high = probe.span(0, half - 1)
    right_low, right_high = probe.span(half, 2 * half - 1)
    a_n_pin = on_grid(left_low, left_low + 0.15, left_high - 0.15)
    a_pin = on_grid(right_high, right_low + 0.15, right_high - 0.15)
    pair = primitives.pair(canvas, pair_x, sizing.PAIR_FINGER_W, sizing.PAIR_L, half,
                           left="A_N", right="A", left_pads=[a_n_pin], right_pads=[a_pin])

    width = T.cell_width(math.ceil((pair.right + MARGIN) / T.SITE_WIDTH))

    # Loads
    load = primitives.load(canvas, MARGIN, sizes.units)

    # Tail node
    columns = [tail.columns[i] for i in tail.drains] + [pair.columns[i] for i in pair.sources]
    for x in sorted(set(columns)):
        canvas.via1(x, T.SOURCE_TRACK, vertical_m2=False)
    m2_horizontal(canvas, min(columns), max(columns), T.SOURCE_TRACK)

    # VBN down to the tail gates
    vbn_x = tail.pads["VBN"][len(tail.pads["VBN"]) // 4]
    canvas.gate_via(vbn_x, T.NMOS_GATE_ROW)
    canvas.via2(vbn_x, T.VBN_Y)
    m2_vertical(canvas, vbn_x, T.VBN_Y, T.NMOS_GATE_ROW)

    # VBP down to the load gates
    vbp_x = load.pads["VBP"][0]
    canvas.gate_via(vbp_x, T.PMOS_GATE_ROW)
    canvas.via2(vbp_x, T.VBP_Y)
    m2_vertical(canvas, vbp_x, T.PMOS_GATE_ROW, T.VBP_Y, grow="down")

    # Outputs: pair drains, a vertical up, then along the load drains
    y_drains = [pair.columns[i] for i in pair.left_drains]
    y_n_drains = [pair.columns[i] for i in pair.right_drains]
    y_loads = [load.columns[i] for i in load.left_drains]
    y_n_loads = [load.columns[i] for i in load.right_drains]
    y_pin = on_grid(max(y_loads), vbn_x + 0.5, min(y_drains))
    y_n_pin = on_grid(min(y_n_drains), a_pin - 0.96, a_pin - 0.48)
    for net_pin, drains, loads in ((y_pin, y_drains, y_loads), (y_n_pin, y_n_drains, y_n_loads)):
        for x in drains:
            canvas.via1(x, T.DRAIN_TRACK, vertical_m2=False)
        m2_horizontal(canvas, min(drains + [net_pin]), max(drains + [net_pin]), T.DRAIN_TRACK)
        for x in loads:
            canvas.via1(x, T.LOAD_TRACK, vertical_m2=False)
        m2_horizontal(canvas, min(loads + [net_pin]), max(loads + [net_pin]), T.LOAD_TRACK)
        m2_vertical(canvas, net_pin, T.DRAIN_TRACK, T.LOAD_TRACK)

    # Inputs: a stub from the gate contact up across the pin span
    for x in (a_n_pin, a_pin):
        canvas.gate_via(x, T.NMOS_GATE_ROW)

    canvas.flatten()
    frame.draw(canvas, width)

    low, high = T.PIN_SPAN
    for net, x in (("A", a_pin), ("A_N", a_n_pin), ("Y", y_pin), ("Y_N", y_n_pin)):
        canvas.pin(T.PIN_LAYER, net, x - T.PIN_WIDTH / 2, low, x + T.PIN_WIDTH / 2, high)
    return width
