# ----------------------------------------------------------------------------
# frame.py   rails, ties, wells and bias tracks of a row cell
# ----------------------------------------------------------------------------

from yomdel import template as T
from yomdel.geometry import CONT_SIZE


def draw(canvas, width, bias=True, well=None):
    """everything of the template that does not depend on the cell's devices

    A cell with resistors gives well, the left and right ends of the full
    NWell band.  Beyond them NWell keeps only its rail band and the PMOS pSD
    band stops short, while both tie rows run the full width.
    """
    height = T.CELL_HEIGHT
    outer = (-T.NWELL_OVERHANG, width + T.NWELL_OVERHANG)
    well_left, well_right = well or outer
    left_cut = well_left > outer[0]
    right_cut = well_right < outer[1]

    # Boundary
    canvas.rect("prBoundary.boundary", 0, 0, width, height)

    # Wells and implants
    canvas.rect("NWell.drawing", well_left, T.NWELL_BOTTOM, well_right, T.NWELL_TOP)
    if left_cut or right_cut:
        canvas.rect("NWell.drawing", outer[0], T.RESISTOR_WELL[0], outer[1], T.RESISTOR_WELL[1])
    pmos_band = (well_left + T.PSD_SPACE if left_cut else -T.PSD_OVERHANG,
                 well_right - T.PSD_SPACE if right_cut else width + T.PSD_OVERHANG)
    for (bottom, top), (left, right) in ((T.PSD_NMOS_TIE, (-T.PSD_OVERHANG, width + T.PSD_OVERHANG)),
                                         (T.PSD_PMOS, pmos_band)):
        canvas.rect("pSD.drawing", left, bottom, right, top)

    # Ties under both rails
    for (bottom, top), rail_y in ((T.SUBSTRATE_TIE, T.VSS_RAIL_Y), (T.WELL_TIE, T.VDD_RAIL_Y)):
        canvas.rect("Activ.drawing", 0, bottom, width, top)
        count = int(round(width / T.TIE_CONTACT_PITCH))
        for i in range(count):
            x = T.TIE_CONTACT_PITCH / 2 + i * T.TIE_CONTACT_PITCH
            canvas.centred("Cont.drawing", x, rail_y, CONT_SIZE, CONT_SIZE)

    # Rails
    for net, rail_y in (("VSS", T.VSS_RAIL_Y), ("VDD", T.VDD_RAIL_Y)):
        canvas.pin(T.RAIL_LAYER, net, 0, rail_y - T.RAIL_WIDTH / 2, width, rail_y + T.RAIL_WIDTH / 2)

    # Bias tracks
    if bias:
        for net, track_y in (("VBN", T.VBN_Y), ("VBP", T.VBP_Y)):
            canvas.pin(T.BIAS_LAYER, net, 0, track_y - T.BIAS_WIDTH / 2, width, track_y + T.BIAS_WIDTH / 2)
