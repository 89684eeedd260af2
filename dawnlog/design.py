# ============================================================================
# design.py  Design files: targets, choices and fixed sizes
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from . import topology
from .kit import DEVICE_KINDS, read_toml


class DesignError(Exception):
    pass


# Targets of the pixel block, from the specification and the design review
PIXEL_TARGETS = {
    "photocurrent_min":      10e-12,         # A
    "photocurrent_max":      100e-9,         # A
    "load_ic_max":           0.1,
    "reference_ratio":       2.0,            # total reference over the largest load current
    "reference_ratio_min":   1.5,
    "reference_ratio_max":   3.0,
    "headroom_min":          0.1,            # V below VDD in the reference phase
    "chain_swing_min":       0.216,          # V at OUT over four decades, every corner
    "hold_ratio_min":        20.0,           # CH over Cx
    "leakage_max":           0.5e-12,        # A into LOG at ff_hot
    "column_current_max":    10e-6,          # A at 1.8 V
    "settle_time":           2e-6,           # s
    "settle_error":          1e-3,           # V
    "second_read_error_max": 0.7e-3,         # V on COL 2 us into the second read
    "phase_time":            2.5e-6,         # s
    "column_load_cap":       1e-12,          # F on COL
    "output_load_cap":       0.5e-12,        # F on OUT
    "bias_ratio_min":        5.0,
    "detector_area":         16.0,           # um2 of gate
    "buffer_area_min":       10.0,           # um2 of gate
    "frame_rows":            480,
    "select_drop_max":       0.02,           # V across the row select
    "clamp_margin":          0.05,           # V inside the clamp window
    "fpn_ratio_max":         0.2,            # FPN after SCDS over before, at 1 nA
}

# Lengths, kinds and currents picked by the designer
PIXEL_CHOICES = {
    "load_length":       1.0,
    "switch_length":     4.0,      # um, MN1
    "reference_length":  2.0,
    "follower_width":    0.42,
    "follower_length":   0.35,
    "select_length":     0.35,     # um, MP4
    "select_n_length":   0.15,     # um, MN4
    "mirror_length":     2.0,
    "mirror_width":      2.0,
    "bias_fingers":      4,        # mirror units in each master of column_bias
    "buffer_length":     2.5,
    "column_current":    2e-6,     # A in the column load
    "buffer_current":    1e-6,     # A in the column buffer
    "capacitor_finger":  5.0,      # um, largest side of one MOS capacitor finger
    "clamp_voltage":     0.0,      # V, 0 lets Dawnlog centre it in its window
}

COUNT_CHOICES = ("bias_fingers",)


@dataclass
class Design:
    path:      Path
    block:     str
    limits:    Path
    targets:   dict
    choices:   dict
    fixed:     dict = field(default_factory=dict)
    crossings: Path | None = None        # more corners, predicted but not sized at


def _number(section, key, value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: [{section}] {key} must be a number, not {value!r}")
    return float(value)


def _section(data, section, defaults, path):
    given = data.get(section, {})
    if not isinstance(given, dict):
        raise DesignError(f"{path}: [{section}] must be a table")
    unknown = sorted(set(given) - set(defaults))
    if unknown:
        raise DesignError(f"{path}: [{section}] has unknown keys {', '.join(unknown)}")
    merged = dict(defaults)
    for key, value in given.items():
        merged[key] = _number(section, key, value, path)
    return merged


def _counts(choices, path):
    for key in COUNT_CHOICES:
        value = choices[key]
        if value != int(value) or value < 1:
            raise DesignError(f"{path}: [choices] {key} must be a whole number of at least 1, "
                              f"not {value:g}")
        choices[key] = int(value)
    return choices


def _fixed_sizes(data, path):
    fixed = {}
    for name, size in data.get("device", {}).items():
        if name not in topology.DEVICES:
            raise DesignError(f"{path}: [device.{name}] names no device of the block "
                              f"(known: {', '.join(topology.DEVICES)})")
        if not isinstance(size, dict) or not size:
            raise DesignError(f"{path}: [device.{name}] must be a table of w, l and nf")
        unknown = sorted(set(size) - {"w", "l", "nf"})
        if unknown:
            raise DesignError(f"{path}: [device.{name}] has unknown keys {', '.join(unknown)}")
        kind = DEVICE_KINDS[topology.DEVICES[name].kind]
        entry = {}
        for key, value in size.items():
            number = _number(f"device.{name}", key, value, path)
            if key == "nf":
                if number != int(number) or number < 1:
                    raise DesignError(f"{path}: [device.{name}] nf must be a whole number of at least 1")
                number = int(number)
            elif key == "w" and number < kind["wmin"]:
                raise DesignError(f"{path}: [device.{name}] w = {number} is below the kit's "
                                  f"least width {kind['wmin']} um")
            elif key == "l" and number < kind["lmin"]:
                raise DesignError(f"{path}: [device.{name}] l = {number} is below the kit's "
                                  f"least length {kind['lmin']} um")
            entry[key] = number
        missing = [key for key in ("w", "l") if key not in entry]
        if missing:
            raise DesignError(f"{path}: [device.{name}] needs {' and '.join(missing)}")
        fixed[name] = entry
    return fixed


def load(path):
    path = Path(path)
    data = read_toml(path, "design file", DesignError)
    unknown = sorted(set(data) - {"block", "limits", "crossings", "targets", "choices", "device"})
    if unknown:
        raise DesignError(f"{path}: unknown keys {', '.join(unknown)}")
    block = data.get("block")
    if block != "logpixel":
        raise DesignError(f"{path}: block {block!r} is not one Dawnlog sizes (logpixel)")
    limits = data.get("limits")
    if not isinstance(limits, str):
        raise DesignError(f"{path}: limits must name the locked limits file")
    crossings = data.get("crossings")
    if crossings is not None and not isinstance(crossings, str):
        raise DesignError(f"{path}: crossings must name a limits file of more corners")
    return Design(path=path, block=block, limits=Path(limits),
                  targets=_section(data, "targets", PIXEL_TARGETS, path),
                  choices=_counts(_section(data, "choices", PIXEL_CHOICES, path), path),
                  fixed=_fixed_sizes(data, path),
                  crossings=None if crossings is None else Path(crossings))
