# ============================================================================
# fpn_bench.py  Forty-column FPN testbench and its statistics
# ============================================================================

import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import readout, runlog, topology
from .readout import EDGE, MODE_DELAY, MODE_END, READ_STEP, ROW_END, SELECT_END, seconds

COLUMNS       = 40
PHOTOCURRENT  = 1e-9            # A, every pixel but the gain row
GAIN_CURRENT  = 10e-9           # A, the gain row, a decade brighter
LEAD_ROW      = 4               # selected first, so COL comes to the measured row from a row
FPN_ROW       = 0
GAIN_ROW      = 1
READS         = (LEAD_ROW, FPN_ROW, GAIN_ROW)
LEVELS_FILE   = "fpn_levels.txt"
# A measure named like a node, out0 say, hides the node from later measures
FIGURES       = ("col_sig", "col_ref", "out_level", "gain_col_sig", "gain_col_ref", "gain_out_level")
GAIN_RANGE    = (0.5, 1.2)      # COL to OUT, any column outside is a broken read


class FpnError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    phase: float                 # s, each of the three phases

    @property
    def row(self):
        return 3 * self.phase

    def start(self, row):
        """The lead row holds COL from the operating point for one phase,
        then the measured rows follow."""
        if row == LEAD_ROW:
            return 0.0
        return self.phase + READS[1:].index(row) * self.row

    def read(self, row):
        """Signal end, reference end and output end of a measured row's read."""
        start = self.start(row)
        return (start + self.phase, start + 2 * self.phase, start + self.row - SELECT_END)

    @property
    def end(self):
        return self.start(READS[-1]) + self.row


def schedule(design):
    return Schedule(design.targets["phase_time"])


def windows(plan, row):
    """(on, off) edges of a row's select, MODE low, CLAMP and SEL windows.

    The lead row's signal phase runs from the operating point, with OUT
    driven there too, so that no node of the forty columns floats at DC."""
    start = plan.start(row)
    if row == LEAD_ROW:
        return {"select": (0.0, plan.phase - ROW_END), "mode": None,
                "clamp": (0.0, plan.phase - SELECT_END), "output": (0.0, EDGE)}
    return {"select": (start, start + plan.row - ROW_END),
            "mode":   (start + plan.phase + MODE_DELAY, start + plan.row - MODE_END),
            "clamp":  (start, start + plan.phase),
            "output": (start + 2 * plan.phase, start + plan.row - SELECT_END)}


def pulses(edges, active):
    """PWL points high inside each window, or low inside each when not active.

    A window opening at zero holds from the operating point on."""
    idle, busy = ("0", "{vdd}") if active else ("{vdd}", "0")
    points = []
    for on, off in edges:
        if on > 0.0:
            points += [f"{seconds(on)} {idle}", f"{seconds(on + EDGE)} {busy}"]
        points += [f"{seconds(off)} {busy}", f"{seconds(off + EDGE)} {idle}"]
    first = busy if edges and edges[0][0] <= 0.0 else idle
    return [f"0 {first}"] + points


def initial(points):
    return points[0].split()[1]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

TITLE = "* fpn  Forty pixel columns, first row read at 1 nA"


def pixel_current(row):
    return "igain" if row == GAIN_ROW else "iph"


def shared_bias():
    """True once the masters have left the column cell for the bias cell."""
    return not any(device.name == "MBIAS" for device in topology.COLUMN_DEVICES)


def bias_lines():
    """One bias cell for every column, or each column's masters fed by its own sources."""
    if shared_bias():
        return ["Ibias   IBIAS  0 {ibias}",
                "Iref    IREF   0 {iref}",
                "Xbias   VDD 0 IBIAS IREF column_bias"]
    lines = []
    for index in range(COLUMNS):
        lines += [f"Ibias{index} IBIAS{index} 0 {{ibias}}", f"Iref{index} IREF{index} 0 {{iref}}"]
    return lines


def column_lines(index):
    ports = {"VSS": "0", "COL": f"COL{index}", "OUT": f"OUT{index}"}
    if not shared_bias():
        ports.update(IBIAS=f"IBIAS{index}", IREF=f"IREF{index}")
    for row in range(topology.PIXELS_PER_COLUMN):
        for name in ("PDW", "PDD"):
            ports[f"{name}{row}"] = f"{name}{row}_{index}"
    nets = [ports.get(port, port) for port in topology.pixel_column_ports()]
    lines = [readout.wrapped([f"Xcolumn{index}"] + nets + ["pixel_column"])]
    lines += [f"Iph{row}_{index} PDW{row}_{index} PDD{row}_{index} dc {{{pixel_current(row)}}}"
              for row in range(topology.PIXELS_PER_COLUMN)]
    lines += [f"Ccol{index} COL{index} 0 {{ccol}}", f"Cout{index} OUT{index} 0 {{cout}}"]
    return lines


def control_lines(plan):
    lines = []
    for row in range(topology.PIXELS_PER_COLUMN):
        span = [windows(plan, row)] if row in READS else []
        select = [item["select"] for item in span]
        mode = [item["mode"] for item in span if item["mode"]]
        controls = (("rs", "RS", select, True), ("rsb", "RSB", select, False),
                    ("mode", "MODE", mode, False), ("modeb", "MODEB", mode, True))
        for name, net, edges, active in controls:
            points = pulses(edges, active)
            lines.append(readout.source(f"{name}{row}", f"{net}{row}", points, initial(points)))
    every = [windows(plan, row) for row in READS]
    for name, net, window in (("clamp_gate", "CLAMP", "clamp"), ("select_gate", "SEL", "output")):
        points = pulses([item[window] for item in every], True)
        lines.append(readout.source(name, net, points, initial(points)))
    return lines


def measure_lines(plan):
    lines = []
    for prefix, row in (("", FPN_ROW), ("gain_", GAIN_ROW)):
        signal, reference, output = plan.read(row)
        for index in range(COLUMNS):
            lines += [f"meas tran {prefix}col_sig{index} find v(col{index}) at={seconds(signal)}",
                      f"meas tran {prefix}col_ref{index} find v(col{index}) at={seconds(reference)}",
                      f"meas tran {prefix}out_level{index} find v(out{index}) at={seconds(output)}"]
    names = [f"{name}{index}" for index in range(COLUMNS) for name in FIGURES]
    for start in range(0, len(names), 6):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(names[start:start + 6])} {redirect} {LEVELS_FILE}")
    return lines


def deck(design, result, header=""):
    plan = schedule(design)
    biases = result.biases
    rule = "* " + "=" * 76
    text = [TITLE, rule, "* fpn.sp  Fixed-pattern noise testbench of pixel_column", rule,
            "* Generated by `dawnlog build` from the sizing result; do not edit.", ""]
    if header:
        text += [header.rstrip("\n"), ""]
    text += [
        ".param vdd=1.8",
        f".param iph={PHOTOCURRENT:g} igain={GAIN_CURRENT:g}",
        f".param ibias={biases['ibias_a']:.6g} iref={biases['iref_a']:.6g} "
        f"vclamp={biases['vclamp_v']:.4f}",
        f".param ccol={design.targets['column_load_cap']:g} "
        f"cout={design.targets['output_load_cap']:g}",
        "",
        "* Supplies and bias currents, fed as the bias masters are placed",
        "Vsupply VDD    0 {vdd}",
        "Vpd     VPD    0 {vdd}",
        "Vclamp  VCLAMP 0 {vclamp}",
        *bias_lines(),
        "",
        "* Row and column controls, shared as in the array",
        *control_lines(plan),
        "",
        "* Columns, each with its photocurrents and its share of the loads",
    ]
    for index in range(COLUMNS):
        text += column_lines(index)
    text += ["", *readout.tolerance(readout.RELTOL),
             ".control",
             "option numdgt=8",
             "save " + " ".join(f"v(col{index}) v(out{index})" for index in range(COLUMNS)),
             f"tran {READ_STEP:g} {seconds(plan.end)} 0 {READ_STEP:g}",
             *measure_lines(plan),
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

LINE = re.compile(r"^\s*([a-z_]+?)(\d+)\s*=\s*(\S+)\s*$")


def read_levels(path, columns=COLUMNS):
    """Every figure of every column from the deck's print file, by figure name."""
    path = Path(path)
    if not path.is_file():
        raise FpnError(f"{path.name} is missing from {path.parent}")
    values = {name: [None] * columns for name in FIGURES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in values or int(match.group(2)) >= columns:
            raise FpnError(f"{path} line {number} cannot be read: {line.strip()!r}")
        name, index = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise FpnError(f"{path} line {number} cannot be read: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FpnError(f"{path} line {number} is not a finite value: {line.strip()!r}")
        if values[name][index] is not None:
            raise FpnError(f"{path} line {number} repeats {name}{index}")
        values[name][index] = value
    missing = [f"{name}{index}" for name, column in values.items()
               for index, value in enumerate(column) if value is None]
    if missing:
        raise FpnError(f"{path} has no {', '.join(missing[:6])}"
                       + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return values


def gains(values):
    """COL to OUT gain of each column, from its two reads a decade apart."""
    found = []
    for index in range(len(values["out_level"])):
        difference = ((values["col_ref"][index] - values["col_sig"][index])
                      - (values["gain_col_ref"][index] - values["gain_col_sig"][index]))
        if difference == 0.0:
            raise FpnError(f"column {index} has the same signal in both reads")
        gain = (values["out_level"][index] - values["gain_out_level"][index]) / difference
        if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            raise FpnError(f"column {index} has a gain of {gain:.4g} from COL to OUT, outside "
                           f"{GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}")
        found.append(gain)
    return found


def figures(values):
    """Raw sigma on COL, corrected sigma referred to COL, their ratio and the mean gain."""
    gain = statistics.fmean(gains(values))
    raw = statistics.stdev(values["col_sig"])
    corrected = statistics.stdev(values["out_level"]) / gain
    if raw == 0.0:
        raise FpnError("COL is the same in every column, so the run carries no mismatch")
    return {"fpn_raw_mv": 1e3 * raw, "fpn_corr_mv": 1e3 * corrected,
            "fpn_ratio": corrected / raw, "fpn_gain": gain}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) > 1:
        print("usage: python -m dawnlog.fpn_bench [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise FpnError("no run folder given and SIGNOFF_DIR is not set")
        runlog.check(folder)
        result = figures(read_levels(Path(folder) / LEVELS_FILE))
    except (FpnError, runlog.RunLogError) as error:
        print(f"fpn: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
