# ----------------------------------------------------------------------------
# layers.py   layer map, from ihp.tech or the generated table
# ----------------------------------------------------------------------------

from yomdel.layer_table import LAYERS as TABLE

# Layers that yomdel draws, by the kit's own names
DRAWN = (
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "pSD.drawing",
    "NWell.drawing",
    "Metal1.drawing",
    "Metal1.pin",
    "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing",
    "Metal2.pin",
    "Metal2.text",
    "Via2.drawing",
    "Metal3.drawing",
    "Metal3.pin",
    "Metal3.text",
    "prBoundary.boundary",
)


def ihp_layers():
    """the layer map of ihp-gdsfactory, or None where it does not import"""
    try:
        from ihp.tech import LAYER
    except Exception:
        return None
    return LAYER


def layer(name):
    return TABLE[name]
