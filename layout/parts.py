# Kit PCells of the core

import argparse
import re

# Resistor lengths are shared with spice/gilbert.spice, whose test checks them against this table.
# The emitter resistors are 24 ohm less the emitter metal that layout/gilbert.py solves; each load is
# two segments of 124.8 ohm in series (ngspice, res_typ).
RE_LENGTH = 1.06
RQ_LENGTH = 1.065
LOAD_LENGTH = 3.575
EMITTER_WIDTH = 16.0
LOAD_WIDTH = 8.0

# The tail's 2800 um is drawn as two halves of 56 fingers, each 25 um, which keeps the source fingers'
# Metal1 under the kit's limit.
TAIL_WIDTH = 1400.0
TAIL_LENGTH = 0.5
TAIL_FINGERS = 56
CE_SIDE = 23.5

PARTS = {
    "rppd_re": ("rppd", {"w": EMITTER_WIDTH, "l": RE_LENGTH, "b": 0}),
    "rppd_rq": ("rppd", {"w": EMITTER_WIDTH, "l": RQ_LENGTH, "b": 0}),
    "rppd_load": ("rppd", {"w": LOAD_WIDTH, "l": LOAD_LENGTH, "b": 0}),
    "cmim_ce": ("cmim", {"w": CE_SIDE, "l": CE_SIDE}),
    "nmos_tail": ("nmosHV", {"w": TAIL_WIDTH, "l": TAIL_LENGTH, "ng": TAIL_FINGERS}),
}


def values(settings):
    return ";".join(f"{key}={value:g}u" if key in ("w", "l") else f"{key}={value}" for key, value in settings.items())


def schematic_sizes(text):
    """(model, w, l) of every resistor and capacitor line of a SPICE subcircuit, in um."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word in ("rppd", "cap_cmim")), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u", line))
        found.append((words[0], model, float(sizes["w"]), float(sizes["l"])))
    return found


def main():
    parser = argparse.ArgumentParser(description="List the core's kit PCells for layout/pcell.py.")
    parser.add_argument("--names", action="store_true", help="print the cell names only")
    arguments = parser.parse_args()
    for cell, (pcell, settings) in PARTS.items():
        print(cell if arguments.names else f"{cell} {pcell} {values(settings)}")


if __name__ == "__main__":
    main()
