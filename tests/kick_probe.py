# ============================================================================
# kick_probe.py  Second read with a row held through the frame, in ngspice
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dawnlog import design as design_module
from dawnlog import kit, models, pixel, readout, topology
from dawnlog.kick import HELD_PHOTOCURRENT, ORDERS, SETTLE_POINT

ROWS       = topology.PIXELS_PER_COLUMN
RELTOL     = 1e-5
BEFORE     = 1e-9        # s before a select edge where LOG is read
TABLE      = Path(__file__).resolve().parents[1] / "dawnlog" / "data" / "devices.toml"


class ProbeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    first:    tuple      # s, the row start of each slot on the first pass
    second:   tuple      # s, the same one frame later
    lead:     float      # s, the held row's lead-in read
    held:     float      # s, the held row's read just before the second pass
    row:      float      # s
    phase:    float      # s

    @property
    def starts(self):
        """Every read's row start, in time order."""
        return (self.lead,) + self.first + (self.held,) + self.second

    @property
    def end(self):
        return self.second[-1] + self.row


def schedule(design):
    timing = readout.timing(design)
    row = timing.row(1)
    first = tuple(readout.START + row * (slot + 1) for slot in range(ROWS))
    second = tuple(start + timing.frame for start in first)
    return Schedule(first=first, second=second, lead=readout.START, held=second[0] - row,
                    row=row, phase=timing.phase)


def photocurrents(order):
    if order not in ORDERS:
        raise ProbeError(f"read order {order!r} is neither of {', '.join(ORDERS)}")
    return readout.PHOTOCURRENTS if order == "ascending" else readout.PHOTOCURRENTS[::-1]


# ----------------------------------------------------------------------------
# Controls
# ----------------------------------------------------------------------------

def windows(plan):
    """Select and MODE-low windows of each row, the held row last (index ROWS)."""
    select, low = {}, {}
    for row in range(ROWS + 1):
        reads = (plan.lead, plan.held) if row == ROWS else (plan.first[row], plan.second[row])
        select[row] = [(start, start + plan.row - readout.ROW_END) for start in reads]
        low[row] = [(start + plan.phase + readout.MODE_DELAY, start + plan.row - readout.MODE_END)
                    for start in reads]
    # Held from the end of the first pass to the end of its own last read
    select[ROWS] = [select[ROWS][0], (plan.first[-1] + plan.row, select[ROWS][1][1])]
    return select, low


def points(spans, active):
    """PWL of a control that is active inside the spans, with readout's edges."""
    on, off = ("{vdd}", "0") if active else ("0", "{vdd}")
    text = [f"0 {off}"]
    for start, end in spans:
        text += [f"{start:.9g} {off}", f"{start + readout.EDGE:.9g} {on}",
                 f"{end:.9g} {on}", f"{end + readout.EDGE:.9g} {off}"]
    return text


def source(name, node, spans, active, dc):
    return readout.source(name, node, points(spans, active), dc)


def controls(plan):
    select, low = windows(plan)
    lines = []
    for row in range(ROWS + 1):
        lines += [source(f"rs{row}", f"RS{row}", select[row], True, f"{{vdd*sel{row}}}"),
                  source(f"rsb{row}", f"RSB{row}", select[row], False, f"{{vdd*(1-sel{row})}}"),
                  source(f"mode{row}", f"MODE{row}", low[row], False, "{vdd}"),
                  source(f"modeb{row}", f"MODEB{row}", low[row], True, "0")]
    starts = plan.starts
    lines.append(source("clamp_gate", "CLAMP", [(start, start + plan.phase) for start in starts],
                        True, "0"))
    lines.append(source("select_gate", "SEL",
                        [(start + 2 * plan.phase, start + plan.row - readout.SELECT_END)
                         for start in starts], True, "0"))
    return lines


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
    cells = [extracted / f"{cell}.spice" for cell in ("pixel_column", "log_pixel")]
    missing = [path.name for path in cells if not path.is_file()]
    if missing:
        raise ProbeError(f"{extracted} holds no {', '.join(missing)}")
    return kit.deck_header(corner) + "".join(f".include {path}\n" for path in cells)


def deck(design, result, corner, order, head, extracted=False):
    plan = schedule(design)
    biases = result.biases
    currents = photocurrents(order)
    rows = list(range(ROWS)) + [ROWS]
    lines = ["* kick probe  Second read of five pixels with a row held through the frame",
             head.rstrip("\n"),
             f".param vdd={corner.vdd:g}",
             f".param ibias={biases['ibias_a']:.6g} iref={biases['iref_a']:.6g} "
             f"vclamp={biases['vclamp_v']:.4f}",
             ".param " + " ".join(f"sel{row}=0" for row in rows),
             "",
             "Vsupply VDD    0 {vdd}",
             "Vpd     VPD    0 {vdd}",
             "Ibias   IBIAS  0 {ibias}",
             "Iref    IREF   0 {iref}",
             "Vclamp  VCLAMP 0 {vclamp}",
             ""]
    lines += [f"Iph{row} PDW{row} PDD{row} dc {current:g}" for row, current in enumerate(currents)]
    lines.append(f"Iph{ROWS} PDW{ROWS} PDD{ROWS} dc {HELD_PHOTOCURRENT:g}")
    lines += ["", *controls(plan), "",
              f"Ccol COL 0 {design.targets['column_load_cap']:g}",
              f"Cout OUT 0 {design.targets['output_load_cap']:g}",
              readout.instance(),
              f"Xheld VPD VDD 0 PDW{ROWS} PDD{ROWS} MODE{ROWS} MODEB{ROWS} RS{ROWS} RSB{ROWS} "
              f"IREF REF{ROWS} COL log_pixel",
              "",
              ".control",
              "option numdgt=8",
              f"option reltol={RELTOL:g}",
              f"tran {readout.READ_STEP:g} {plan.end:.9g} 0 {readout.FRAME_STEP:g}"]
    for slot, start in enumerate(plan.second):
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
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

NAMES = ("col_settle", "log_before", "log_settle", "col_final", "log_final")


def read_figures(output):
    figures = {}
    for line in output.splitlines():
        match = kit.FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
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
    status, output = kit.launch(text, folder, "probe")
    if status != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M):
        raise ProbeError(f"ngspice failed on {folder / 'probe.sp'} (see probe.out)")
    # ngspice replaces an operating point that failed by a transient one and goes on
    if re.search(r"transient op started|source stepping failed", output, re.I):
        raise ProbeError(f"an operating point of {folder / 'probe.sp'} did not converge")
    return pieces(read_figures(output), order)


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
    parser.add_argument("--order", action="append", choices=ORDERS,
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
            for order in arguments.order or ORDERS:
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
