# ============================================================================
# fingers.py  Multi-finger fits of a block's sized devices
# ============================================================================

import shutil
from pathlib import Path

from . import characterise, models, pixel, topology
from .kit import DEVICE_KINDS, KitError, model_corners

# Fitting a size can move the sizing to another, so the sizing runs again on
# the new fits, after at most this many rounds of fits
ROUNDS = 3


def placed(sizes):
    """Kind, finger width, length and fingers of each multi-finger transistor, once each."""
    found = []
    for name, size in sizes.items():
        kind = topology.DEVICES[name].kind
        if not DEVICE_KINDS[kind]["polarity"] or size.get("nf", 1) <= 1:
            continue
        device = (kind, round(size["w"], 3), round(size["l"], 3), int(size["nf"]))
        if device not in found:
            found.append(device)
    return found


def describe(devices):
    return ", ".join(f"{kind} {width:g}/{length:g} um nf {fingers}"
                     for kind, width, length, fingers in devices)


def table_corners(rows):
    return sorted({(row["process"], float(row["temp"])) for row in rows})


def refit(design, corners, crossings, screened, table, sources, folder, workers=2):
    """Fits every multi-finger device that the sizing places, at each model corner of the table.

    The one-finger fits and the photodetector entries of the table stay as
    they are, and its earlier multi-finger fits are made again. Each round
    writes the table into the run folder and sizes the block on it, and the
    table itself is written once, at the end."""
    rows, detectors = characterise.read_table(table)
    fit_corners = model_corners(list(screened) + list(crossings))
    held = table_corners(rows)
    wanted = sorted((corner.process, float(corner.temp)) for corner in fit_corners)
    if held != wanted:
        raise KitError(f"device table {table} holds fits at {held}, while the limits files "
                       f"give {wanted}; pass the limits it was made with, or run a full "
                       f"`dawnlog characterise`")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trial = folder / "devices.toml"
    fitted, devices = [], []
    for round_index in range(ROUNDS + 1):
        characterise.write_table(trial, rows + fitted, detectors, sources)
        sizer = pixel.PixelSizer(design, corners, models.load(trial))
        missing = [device for device in placed(sizer.run(crossings).sizes) if device not in devices]
        if not missing:
            shutil.copyfile(trial, table)
            return devices
        if round_index == ROUNDS:
            break
        devices += missing
        fitted += characterise.characterise_fingers(missing, fit_corners,
                                                    folder / f"round_{round_index + 1}",
                                                    workers, screened)
    raise KitError(f"after {ROUNDS} rounds of fits the sizing still places multi-finger "
                   f"devices without a fit at their finger count: {describe(missing)}")
