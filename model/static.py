import os
import sys
from pathlib import Path

import numpy as np

from model.isahold_model import Parameters, held, sfdr_db
from model.runs import RunError, read_columns

LONG_TONE = (31, 64)


def static_tone(levels, errors, cycles, samples, low=0.2, high=1.6):
    """Samples of a coherent full-scale tone through the buffer's static error alone."""
    parameters = Parameters(static_levels=np.asarray(levels), static_error=np.asarray(errors))
    phases = 2 * np.pi * cycles * np.arange(samples) / samples + 0.1
    return held(parameters, (high + low) / 2 + (high - low) / 2 * np.sin(phases))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    try:
        if not str(folder):
            raise RunError("no run folder")
        levels, (errors,) = read_columns(folder / "static.txt", 1)
        if levels[0] > 0.2 + 1e-6 or levels[-1] < 1.6 - 1e-6:
            raise RunError("the static sweep does not span 0.2 to 1.6 V")
        print(f"static_sfdr_db = {sfdr_db(static_tone(levels, errors, *LONG_TONE)):.4g}")
    except (RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
