# ----------------------------------------------------------------------------
# wiring.py   pin tracks and Metal2 runs shared by the cells
# ----------------------------------------------------------------------------

import math

from yomdel import template as T
from yomdel.geometry import METAL_MIN_LENGTH, METAL_WIDTH, VIA_ENDCAP, VIA_SIZE, snap


def on_grid(x, low, high):
    """pin track nearest x that stays within low..high"""
    first = math.ceil(low / T.PIN_GRID - 1e-6)
    last = math.floor(high / T.PIN_GRID + 1e-6)
    tracks = [i * T.PIN_GRID for i in range(first, last + 1)]
    if not tracks:
        raise ValueError(f"no pin track between {low:.3f} and {high:.3f}")
    return snap(min(tracks, key=lambda track: abs(track - x)))


def m2_horizontal(canvas, x0, x1, y):
    """a run between two via centres, ending in the via's own landing"""
    canvas.rect("Metal2.drawing", min(x0, x1) - VIA_SIZE / 2 - VIA_ENDCAP, y - METAL_WIDTH / 2,
                max(x0, x1) + VIA_SIZE / 2 + VIA_ENDCAP, y + METAL_WIDTH / 2)


def m2_vertical(canvas, x, y0, y1, grow="up"):
    """a vertical run, stretched to the least length that the area rule allows"""
    low = min(y0, y1) - METAL_WIDTH / 2
    high = max(y0, y1) + METAL_WIDTH / 2
    if grow == "up":
        high = max(high, low + METAL_MIN_LENGTH)
    elif grow == "down":
        low = min(low, high - METAL_MIN_LENGTH)
    canvas.rect("Metal2.drawing", x - METAL_WIDTH / 2, low, x + METAL_WIDTH / 2, high)
