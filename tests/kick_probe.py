# ============================================================================
# kick_probe.py  Second read with a row held through the frame, in ngspice
# ============================================================================

import argparse
import sys
from pathlib import Path

from dawnlog import design as design_module
from dawnlog import kit, models, pixel, readout, topology
from dawnlog.kick import SETTLE_POINT

ROWS       = topology.PIXELS_PER_COLUMN
RELTOL     = 1e-5
BEFORE     = 1e-9        # s before a select edge where LOG is read
TABLE      = Path(__file__).resolve().parents[1] / "dawnlog" / "data" / "devices.toml"
TITLE      = ("* kick probe  Second read with the sixth row held through the frame",
              "* kick_probe.sp  Kick and leftover probe of pixel_column")


class ProbeError(Exception):
    pass


def photocurrents(order):
    try:
        return readout.photocurrents(order)
    except ValueError as error:
        raise ProbeError(str(error)) from None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def log_node(row, extracted):
    """LOG of a measured pixel, as the schematic or Magic's flat extraction names it."""
    return f"xdut.xpixel{row}_log" if extracted else f"xdut.xpixel{row}.log"


def header(folder, result, corner, extracted=None):
    if extracted is None:
        return readout.run_header(folder, result, corner)
    extracted = Path(extracted).resolve()
    cells = [extracted / f"{cell}.spice" for cell in ("pixel_column", "column_bias", "log_pixel")]
    missing = [path.name for path in cells if not path.is_file()]
    if missing:
        raise ProbeError(f"{extracted} holds no {', '.join(missing)}")
    return kit.deck_header(corner) + "".join(f".include {path}\n" for path in cells)


def deck(design, result, corner, order, head, extracted=False):
    """The readout testbench's circuit and schedule, without shot noise, in one order."""
    photocurrents(order)
    timing = readout.timing(design)
    text = readout.preamble(design, result, TITLE, head, shot=0)
    text += readout.tolerance(RELTOL)
    text = "\n".join(text).replace(".param vdd=1.8", f".param vdd={corner.vdd:g}").split("\n")
    lines = [".control",
             "option numdgt=8",
             *readout.alter_order(order),
             "reset",
             f"tran {readout.READ_STEP:g} {timing.end(2):.9g} 0 {readout.FRAME_STEP:g}"]
    for slot in range(ROWS):
        start = timing.row_start(2, slot)
        log = log_node(slot, extracted)
        lines += [f"meas tran col_settle{slot} find v(col) at={start + SETTLE_POINT:.9g}",
                  f"meas tran log_before{slot} find v({log}) at={start - BEFORE:.9g}",
                  f"meas tran log_settle{slot} find v({log}) at={start + SETTLE_POINT:.9g}"]
    for slot in range(ROWS):
        if slot:
            lines.append(f"alterparam sel{slot - 1}=0")
        lines += [f"alterparam sel{slot}=1", "reset", "op",
                  f"echo col_final{slot} = $&v(col)",
                  f"echo log_final{slot} = $&v({log_node(slot, extracted)})"]
    lines += [".endc", ".end"]
    return "\n".join(text + lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

NAMES = ("col_settle", "log_before", "log_settle", "col_final", "log_final")


def check_figures(figures):
    missing = [f"{name}{slot}" for slot in range(ROWS) for name in NAMES
               if f"{name}{slot}" not in figures]
    if missing:
        raise ProbeError(f"the probe run printed no {', '.join(missing[:3])}"
                         f"{' and more' if len(missing) > 3 else ''}")
    return figures


def pieces(figures, order):
    """COL error 2 us into each second read, and LOG's leftover and kick, by slot."""
    rows = []
    for slot, current in enumerate(photocurrents(order)):
        rows.append({"photocurrent": current,
                     "error":        figures[f"col_settle{slot}"] - figures[f"col_final{slot}"],
                     "leftover":     figures[f"log_before{slot}"] - figures[f"log_final{slot}"],
                     "kick":         figures[f"log_settle{slot}"] - figures[f"log_before{slot}"]})
    return rows


def probe(design, result, corner, order, folder, extracted=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(design, result, corner, order, header(folder, result, corner, extracted),
                extracted is not None)
    try:
        figures = kit.run_ngspice(text, folder, "probe")
    except kit.KitError as error:
        raise ProbeError(str(error)) from None
    return pieces(check_figures(figures), order)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def amperes(current):
    return f"{current * 1e12:g} pA" if current < 1e-9 else f"{current * 1e9:g} nA"


def table(result, corner, order, rows):
    predicted = result.figures[corner][f"second_read_{order}_v"]
    lines = [f"  {'slot':>4} {'current':>8} {'predicted':>10} {'simulated':>10} "
             f"{'LOG leftover':>13} {'LOG kick':>9}   (mV)"]
    for slot, row in enumerate(rows):
        step = readout.PHOTOCURRENTS.index(row["photocurrent"])
        lines.append(f"  {slot:>4} {amperes(row['photocurrent']):>8} {predicted[step] * 1e3:>+10.3f} "
                     f"{row['error'] * 1e3:>+10.3f} {row['leftover'] * 1e3:>+13.3f} "
                     f"{row['kick'] * 1e3:>+9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Second read with a row held through the frame, from the project's root",
        epilog="example: PYTHONPATH=$PWD .venv/bin/python tests/kick_probe.py --corner tt")
    parser.add_argument("--design", type=Path, default=Path("designs/logpixel.toml"))
    parser.add_argument("--corner", action="append", help="a corner, tt and fs when none is given")
    parser.add_argument("--order", action="append", choices=readout.ORDERS,
                        help="a read order, both when none is given")
    parser.add_argument("--extracted", type=Path,
                        help="folder of extracted pixel_column.spice and log_pixel.spice")
    parser.add_argument("--folder", type=Path, default=Path("build/kick_probe"))
    arguments = parser.parse_args(argv)
    try:
        design = design_module.load(arguments.design)
        corners = {corner.name: corner for corner in kit.read_corners(design.limits)}
        names = arguments.corner or ["tt", "fs"]
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ProbeError(f"the limits file has no corner {', '.join(unknown)}")
        result = pixel.size(design, list(corners.values()), models.load(TABLE))
        view = "extracted" if arguments.extracted else "schematic"
        for name in names:
            for order in arguments.order or readout.ORDERS:
                rows = probe(design, result, corners[name], order,
                             arguments.folder / f"{view}_{name}_{order}", arguments.extracted)
                print(f"{view} pixel_column at {name}, {order} order, COL minus its operating "
                      f"point {SETTLE_POINT * 1e6:g} us into the second read")
                print(table(result, name, order, rows))
    except (ProbeError, design_module.DesignError, kit.KitError, models.ModelError,
            pixel.SizingError) as error:
        print(f"kick probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
