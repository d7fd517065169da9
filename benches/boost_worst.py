#!/usr/bin/env python3
"""Print the kick of the two writes that lies farther from the centre of the boost window."""

import os
import pathlib
import re
import sys

WINDOW_CENTRE_V = -0.275
KICKS = ("bl_write0_min_v", "blb_write1_min_v")


def kicks(text):
    """The minimum of each driven bitline, by name; a missing or garbled one raises ValueError."""
    found = {}
    for name in KICKS:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        found[name] = float(values[0])
    return found


def worst(found):
    return max(found.values(), key=lambda volts: abs(volts - WINDOW_CENTRE_V))


def main():
    log = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"bl_min_v = {worst(kicks(log.read_text())):.6g}")


if __name__ == "__main__":
    main()
