OWN_MAP = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1pin": (8, 2),
    "Metal1text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2pin": (10, 2),
    "Metal2text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

GDSFACTORY_NAMES = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "pSD": "pSDdrawing",
    "Metal1": "Metal1drawing",
    "Metal1pin": "Metal1pin",
    "Metal1text": "Metal1text",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
    "Metal2pin": "Metal2pin",
    "Metal2text": "Metal2text",
    "NWell": "NWelldrawing",
    "prBoundary": "prBoundaryboundary",
}


def layer_map():
    """(map, source); ihp-gdsfactory's LAYER where it loads, else our own."""
    try:
        from ihp import LAYER
        return {name: tuple(getattr(LAYER, kit_name)) for name, kit_name in GDSFACTORY_NAMES.items()}, "ihp-gdsfactory"
    except Exception:
        return dict(OWN_MAP), "fidra"


LAYERS, SOURCE = layer_map()
