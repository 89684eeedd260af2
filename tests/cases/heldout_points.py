# ============================================================================
# heldout_points.py  Writes the held-out points of the device model
# ============================================================================

import math
from pathlib import Path

OUTPUT = Path(__file__).with_name("heldout_points.toml")

PREFIXES = {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "l", "pfet_01v8_hvt": "h"}

# Finger width (um), length (um) and nf, all off the fitted grid
GEOMETRIES = {
    "nfet_01v8": ((0.5, 0.16, 1), (0.8, 0.22, 1), (2.1, 0.3, 1), (3.3, 0.42, 2),
                  (0.5, 0.6, 1), (0.8, 0.85, 4), (2.1, 1.3, 1), (3.3, 2.5, 1),
                  (0.5, 3.3, 1), (0.8, 6.0, 2)),
    "pfet_01v8": ((0.8, 0.16, 1), (2.1, 0.22, 2), (3.3, 0.3, 1), (0.5, 0.42, 1),
                  (0.8, 0.6, 1), (2.1, 0.85, 1), (3.3, 1.3, 4), (0.5, 2.5, 1),
                  (0.8, 3.3, 1), (2.1, 6.0, 1)),
    "pfet_01v8_lvt": ((0.5, 0.42, 1), (3.3, 0.42, 1), (0.8, 0.6, 1), (2.1, 0.85, 2),
                      (3.3, 1.3, 1), (0.5, 1.3, 4), (0.8, 2.5, 1), (2.1, 3.3, 1),
                      (0.5, 6.0, 1), (3.3, 6.0, 2)),
    "pfet_01v8_hvt": ((2.1, 0.16, 1), (3.3, 0.22, 1), (0.5, 0.3, 1), (0.8, 0.42, 2),
                      (2.1, 0.6, 1), (3.3, 0.85, 1), (0.5, 1.3, 1), (0.8, 2.5, 4),
                      (2.1, 3.3, 1), (3.3, 6.0, 1)),
}

# Rough thresholds (V) at tt 27 C, 1 V drain and zero body bias, by length
THRESHOLDS = {
    "nfet_01v8":     ((0.15, 0.63), (0.25, 0.60), (0.5, 0.52), (1.0, 0.53), (2.0, 0.46),
                      (8.0, 0.44)),
    "pfet_01v8":     ((0.15, 0.23), (0.18, 0.38), (0.25, 0.59), (0.35, 0.68), (0.5, 0.73),
                      (1.0, 0.77), (8.0, 0.81)),
    "pfet_01v8_lvt": ((0.35, 0.16), (0.5, 0.24), (0.7, 0.28), (1.0, 0.30), (2.0, 0.33),
                      (8.0, 0.36)),
    "pfet_01v8_hvt": ((0.15, 0.62), (0.18, 0.67), (0.25, 0.81), (0.35, 0.87), (0.5, 0.90),
                      (1.0, 0.92), (8.0, 0.96)),
}
BODY_FACTOR = 0.45                       # V^0.5, threshold rise with source-body bias
BODY_POTENTIAL = 0.8                     # V

# Gate overdrives (V) from the threshold, three per region, taken in turn
OVERDRIVES = {
    "weak":     (-0.22, -0.16, -0.10),
    "moderate": (-0.02, 0.04, 0.10),
    "strong":   (0.35, 0.50, 0.65),
}
# Multi-finger devices of the pixel block and the design review, fitted at
# their own finger count where the block places them, so their biases are
# held out instead: drains between the swept steps, half VDD among them.
# Kind, finger width, length, nf, then VSG, VSD and VBS of each point
FINGER_POINTS = (
    ("pfet_01v8",     2.0, 2.0, 10, ((1.03, 0.9, 0.0), (1.03, 0.3, 0.0), (0.85, 0.9, 0.0),
                                     (1.3, 1.2, 0.0))),
    ("pfet_01v8_lvt", 1.3, 1.0, 2,  ((0.35, 0.9, 0.0), (0.5, 0.9, 0.0), (0.8, 0.9, 0.0),
                                     (0.5, 0.3, 0.35))),
)

DRAINS   = (0.03, 0.08, 0.3, 0.9, 1.2, 1.62)                         # V
BODIES   = (0.0, 0.35, 0.9, 1.4)                                     # V
GATE_MAX = 1.8                                                       # V


def threshold(kind, length, vsb):
    """Threshold interpolated in log length, raised by the body term."""
    table = THRESHOLDS[kind]
    lengths = [math.log(entry[0]) for entry in table]
    place = min(max(math.log(length), lengths[0]), lengths[-1])
    for (low, low_value), (high, high_value), left, right in zip(table, table[1:], lengths,
                                                                 lengths[1:]):
        if left <= place <= right:
            value = low_value + (high_value - low_value) * (place - left) / (right - left)
            break
    body = math.sqrt(BODY_POTENTIAL + vsb) - math.sqrt(BODY_POTENTIAL)
    return value + BODY_FACTOR * body


def points():
    """Every geometry in each region, drain and body biases taken in turn, then the
    multi-finger points."""
    rows = []
    for kind_index, (kind, geometries) in enumerate(GEOMETRIES.items()):
        count = 0
        for index, (width, length, nf) in enumerate(geometries):
            for region_index, region in enumerate(OVERDRIVES):
                vds = DRAINS[(index + 2 * region_index + kind_index) % len(DRAINS)]
                vsb = BODIES[(index + 3 * region_index + 2 * kind_index) % len(BODIES)]
                overdrive = OVERDRIVES[region][index % 3]
                vgs = min(max(threshold(kind, length, vsb) + overdrive, 0.0), GATE_MAX)
                count += 1
                rows.append({"id": f"{PREFIXES[kind]}{count:02d}", "kind": kind,
                             "width": width, "length": length, "nf": nf,
                             "vgs": round(vgs, 2), "vds": vds, "vsb": vsb})
    number = 0
    for kind, width, length, nf, biases in FINGER_POINTS:
        for vgs, vds, vsb in biases:
            number += 1
            rows.append({"id": f"f{number:02d}", "kind": kind, "width": width,
                         "length": length, "nf": nf, "vgs": vgs, "vds": vds, "vsb": vsb})
    return rows


def text():
    rule = "# " + "=" * 76
    lines = [rule,
             "# heldout_points.toml  Unfitted points of the device model test",
             rule,
             "# Generated by tests/cases/heldout_points.py; do not edit. Finger width and",
             "# length in um, voltages in V as magnitudes, so a pfet takes VSG, VSD and VBS.",
             ""]
    for row in points():
        lines += ["[[point]]",
                  f'id     = "{row["id"]}"',
                  f'kind   = "{row["kind"]}"',
                  f'width  = {row["width"]:g}',
                  f'length = {row["length"]:g}',
                  f'nf     = {row["nf"]}',
                  f'vgs    = {row["vgs"]:g}',
                  f'vds    = {row["vds"]:g}',
                  f'vsb    = {row["vsb"]:g}',
                  ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(text())
    print(f"wrote {OUTPUT}")
