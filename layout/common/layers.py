import os
import re
from pathlib import Path

if "PDK_ROOT" not in os.environ:
    raise SystemExit("PDK_ROOT is not set, so the sky130A kit cannot be found")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
GRID = 0.005


def read_layer_map():
    text = (PDK / "libs.tech/klayout/tech/sky130A.lyp").read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([\w.]+)\s+-", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            table.setdefault(name[1], (int(source[1]), int(source[2])))
    return table


LAYERS = read_layer_map()


def layer(name):
    """(layer, datatype) of a kit layer, such as "met1" (its drawing) or "met1.label"."""
    key = name if "." in name else f"{name}.drawing"
    if key not in LAYERS:
        raise KeyError(f"{key} is not a layer of the kit's layer properties")
    return LAYERS[key]


def snap(value):
    return round(round(value / GRID) * GRID, 6)
