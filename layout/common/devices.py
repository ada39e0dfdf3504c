import functools
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

from .layers import PDK

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "devices"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
STANDARD_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
MOSFETS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

GENERATE = """\
load {name} -silent
set parameters [sky130::sky130_fd_pr__{device}_defaults]
foreach {{key value}} {{{settings}}} {{ dict set parameters $key $value }}
set checked [sky130::sky130_fd_pr__{device}_check $parameters]
foreach key {{{keys}}} {{
    if {{[magic::spice2float [dict get $checked $key]] != [magic::spice2float [dict get $parameters $key]]}} {{
        puts "refused: $key = [dict get $parameters $key], the kit allows [dict get $checked $key]"
        quit -noprompt
    }}
}}
sky130::sky130_fd_pr__{device}_draw $parameters
gds write {name}
quit -noprompt
"""


def new_library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def adopt(library, cell):
    names = {each.name for each in library.cells}
    for each in [cell, *cell.dependencies(True)]:
        if each.name not in names:
            library.add(each)
            names.add(each.name)
    return cell


def number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def kit_device(library, device, **parameters):
    """Cell of one kit device, drawn by Magic's own procedure for it and kept under build/devices."""
    name = "_".join([device, *(f"{key}{number(value)}" for key, value in sorted(parameters.items()))])
    for cell in library.cells:
        if cell.name == name:
            return cell

    settings = " ".join(f"{key} {value}" for key, value in parameters.items())
    keys = " ".join(key for key in parameters if key in ("w", "l", "nf"))
    script = GENERATE.format(name=name, device=device, settings=settings, keys=keys)
    gds = CACHE / f"{name}.gds"
    recipe = CACHE / f"{name}.tcl"
    if not (gds.exists() and recipe.exists() and recipe.read_text() == script):
        generate(name, script, gds, recipe)

    cells = [cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == name]
    return adopt(library, cells[0])


def generate(name, script, gds, recipe):
    CACHE.mkdir(parents=True, exist_ok=True)

    # each run has its own folder, so parallel builds never share Magic's output
    with tempfile.TemporaryDirectory(dir=CACHE) as folder:
        Path(folder, "generate.tcl").write_text(script)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        written = Path(folder, f"{name}.gds")
        if done.returncode or not written.exists():
            raise RuntimeError(f"Magic drew no {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        os.replace(written, gds)
    recipe.write_text(script)


def mosfet(library, device, w, l, nf=1, **options):
    """A kit MOSFET of total width w (as in the schematic) in nf fingers; options go to Magic."""
    if device not in MOSFETS:
        raise ValueError(f"{device} is not one of {', '.join(MOSFETS)}")
    finger = round(w / nf, 6)
    if abs(finger * nf - w) > 1e-9 or abs(finger / 0.005 - round(finger / 0.005)) > 1e-6:
        raise ValueError(f"w = {w} does not split into {nf} fingers on the 5 nm grid")
    return kit_device(library, device, w=finger, l=l, nf=nf, **options)


def mim_cap(library, w, l, **options):
    """A cap_mim_m3_1 of w by l um: capm top plate on met4 through via3, bottom plate on met3."""
    return kit_device(library, "cap_mim_m3_1", w=w, l=l, **options)


def res_high_po(library, w, l, **options):
    """A res_high_po of w by l um; a width that is not one of the kit's fixed ones extracts as plain res_high_po."""
    if w in RESISTOR_WIDTHS:
        return kit_device(library, f"res_high_po_{RESISTOR_WIDTHS[w]}", w=w, l=l, **options)
    base = max((width for width in RESISTOR_WIDTHS if width <= w), default=0.35)
    return kit_device(library, f"res_high_po_{RESISTOR_WIDTHS[base]}", w=w, l=l, wmax=0, **options)


@functools.lru_cache(maxsize=None)
def standard_cells():
    return {cell.name: cell for cell in gdstk.read_gds(str(STANDARD_CELLS)).cells}


def standard_cell(library, name):
    """A cell of sky130_fd_sc_hd, with its subcells, taken into library to be placed by reference."""
    cells = standard_cells()
    if name not in cells:
        raise KeyError(f"{name} is not in sky130_fd_sc_hd")
    return adopt(library, cells[name])
