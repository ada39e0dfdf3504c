import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class RunError(RuntimeError):
    pass


def subcircuits(text):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    return {name.lower() for name in names}


def kit_cell(name, library_text):
    match = re.search(
        rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$",
        library_text,
        flags=re.MULTILINE | re.DOTALL | re.IGNORECASE,
    )
    if match is None:
        raise RunError(f"kit cell {name} not found")
    return match.group(0)


def levels_text(netlist_text, kit_library_text):
    """The levels above the signed-off cells, with the array load and the kit cells they use."""
    levels = [line for line in (ROOT / "cells/isahold.spice").read_text().splitlines()
              if not line.lower().startswith(".include")]
    text = "\n".join(levels) + "\n" + (ROOT / "benches/dac_load.spice").read_text()

    defined = subcircuits(netlist_text) | subcircuits(text)
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text + netlist_text))
    for name in sorted(used):
        if name.lower() not in defined:
            text += "\n" + kit_cell(name, kit_library_text) + "\n"
    return text


class Runner:
    """Writes the model's decks into a run folder and runs ngspice on them, one at a time."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        if not kit.is_file():
            raise RunError(f"no kit cell library at {kit}")
        self.levels = (self.folder / "levels.spice").resolve()
        self.levels.write_text(levels_text(self.netlist.read_text(), kit.read_text()))

    def deck(self, name, text):
        text = (text.replace("@HEADER@", str(self.header))
                .replace("@NETLIST@", str(self.netlist))
                .replace("@LEVELS@", str(self.levels)))
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        return path

    def run(self, name, text=None, outputs=()):
        if text is None:
            text = (DECKS / f"{name}.spice").read_text()
        path = self.deck(name, text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise RunError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
        for line in output.splitlines():
            if re.match(r"\s*(error|fatal)\b", line, flags=re.IGNORECASE):
                raise RunError(f"{name}: {line.strip()}")
        for output_name in outputs:
            if not (self.folder / output_name).is_file():
                raise RunError(f"{name} wrote no {output_name}")
        return output


def read_columns(path, columns, rows=2):
    """Time (or frequency) and the value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"unreadable data in {path}: {error}") from error
    if data.shape[0] < rows or data.shape[1] != 2 * columns:
        raise RunError(f"{path} has {data.shape} values, not {columns} columns of pairs")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def printed(output, name):
    """A figure that a deck printed as name = value."""
    match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, flags=re.MULTILINE)
    if not match:
        raise RunError(f"no {name} in the output")
    try:
        return float(match[-1])
    except ValueError as error:
        raise RunError(f"{name} = {match[-1]} is not a number") from error
