import math
import os
import re
import sys
from pathlib import Path

LEVELS = (0.3, 0.9, 1.5)
FIGURE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")

# the buffer and its bias make the held node's noise between the two samplings; the sampling
# switch, the source and the array switch are counted once, as kT/C of the hold and array capacitors
BENCH_BLOCKS = ("xdut.xbuffer", "xdut.xbias")


class NoiseError(ValueError):
    pass


def read(text):
    """The integrated output noise of a noise run, total and by element, from ngspice's print all."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"unreadable noise line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise value out of range: {line.strip()}")
        values[match.group(1)[len("onoise_total"):]] = value
    if "" not in values:
        raise NoiseError("no onoise_total in the noise run")
    total = values.pop("")
    return total, values


def elements(values):
    """Element totals, without the sources that ngspice also lists inside each element."""
    names = set(values)

    def inside_another(name):
        for position, character in enumerate(name):
            if character in "._" and position > 0 and name[:position] in names:
                return True
        return False

    return {name[1:]: value for name, value in values.items() if not inside_another(name)}


def belongs(element, blocks):
    path = re.sub(r"^[a-z]\.", "", element)
    return any(path == block or path.startswith(block + ".") for block in blocks)


def share(text, blocks):
    """Rms output noise of the elements inside blocks, after checking that the elements add up to the total."""
    total, values = read(text)
    parts = elements(values)
    if not parts:
        raise NoiseError("the noise run lists no element")
    added = math.sqrt(sum(value ** 2 for value in parts.values()))
    if abs(added - total) > 0.01 * total:
        raise NoiseError(f"the elements add up to {added:.4g} V against a total of {total:.4g} V")
    kept = [value for name, value in parts.items() if belongs(name, blocks)]
    if not kept:
        raise NoiseError(f"no element of {', '.join(blocks)} in the noise run")
    return math.sqrt(sum(value ** 2 for value in kept)), total


def tag(level):
    return f"{level:.1f}".replace(".", "p")


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if not found:
        raise NoiseError(f"no {name} in the run's log")
    return float(found[-1])


def bench(folder):
    """Held noise at each level from the noise bench's files: the buffer's share and kT/C, each once."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise NoiseError(f"no run log in {folder}")
    ktc = printed(log.read_text(errors="replace"), "ktc_uv_rms")
    figures = {}
    for level in LEVELS:
        path = folder / f"noise_{level}.txt"
        if not path.is_file():
            raise NoiseError(f"no noise run at {level} V")
        buffer, total = share(path.read_text(errors="replace"), BENCH_BLOCKS)
        figures[f"buffer_{tag(level)}_uv_rms"] = 1e6 * buffer
        figures[f"total_{tag(level)}_uv_rms"] = 1e6 * total
        figures[f"held_{tag(level)}_uv_rms"] = math.hypot(1e6 * buffer, ktc)
    figures["held_uv_rms"] = max(figures[f"held_{tag(level)}_uv_rms"] for level in LEVELS)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("error: no run folder", file=sys.stderr)
        return 1
    try:
        figures = bench(folder)
    except (NoiseError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
