# ----------------------------------------------------------------------------
# layers.py   layer map, from ihp.tech or the generated table
# ----------------------------------------------------------------------------

import functools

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

IHP   = "ihp.tech"
OWN   = "yomdel.layer_table"


def ihp_name(name):
    """ihp-gdsfactory's name for a kit layer (Metal1.drawing is Metal1drawing)"""
    return name.replace(".", "")


def ihp_layers():
    """the drawn layers as ihp-gdsfactory maps them, or None where ihp.tech does not import"""
    try:
        from ihp.tech import LAYER
    except Exception:
        return None

    layers = {}
    for name in DRAWN:
        member = getattr(LAYER, ihp_name(name), None)
        if member is None:
            raise KeyError(f"{IHP} has no layer {ihp_name(name)} for {name}")
        layers[name] = (int(member.layer), int(member.datatype))
    return layers


def table_layers():
    """the drawn layers as the generated table maps them"""
    return {name: TABLE[name] for name in DRAWN}


# The choice is made on first use, because importing ihp.tech loads gdsfactory
# and takes seconds even where it then fails.
@functools.lru_cache(maxsize=None)
def chosen():
    layers = ihp_layers()
    if layers is not None:
        return IHP, layers
    return OWN, table_layers()


def __getattr__(name):
    if name == "SOURCE":
        return chosen()[0]
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def layer(name):
    """(layer, datatype) of a drawn layer"""
    layers = chosen()[1]
    if name not in layers:
        raise KeyError(f"{name} is not a layer that yomdel draws")
    return layers[name]
