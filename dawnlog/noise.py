# ============================================================================
# noise.py  Shot noise testbench of one pixel and its hand figures
# ============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, readout, topology
from .kit import BOLTZMANN

CURRENTS  = (10e-12, 1e-9, 100e-9)     # A on pixel 0, one after the other
BANDWIDTH = 20                         # least noise bandwidth over the LOG pole
WINDOW    = 50                         # least correlation times in a window, 10 % on the rms
SETTLE    = 10                         # correlation times from the select edge to the window
HOLD      = 1.0                        # s of signal phase, longer than any run
RELTOL    = 1e-5                       # of the solver, for COL
NODES     = {"log": "xdut.xpixel0.log", "col": "col"}
KINDS     = ("rms", "floor")
TITLE     = "* noise  One pixel at 10 pA, 1 nA and 100 nA with shot noise"


class NoiseError(Exception):
    pass


def scaled(current):
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA")):
        if current >= scale * (1 - 1e-9):
            return f"{current / scale:g}", unit
    raise NoiseError(f"no label for a photocurrent of {current:g} A")


def label(current):
    """10pa, 1na, 100na: the current in a figure's name."""
    number, unit = scaled(current)
    return number + unit.lower()


def spoken(current):
    return " ".join(scaled(current))


def figure_name(node, kind, current):
    return f"{node}_{kind}_mv_{label(current)}"


# ----------------------------------------------------------------------------
# Poles and hand figures
# ----------------------------------------------------------------------------

def log_time_constant(sizer, corner, current):
    """C_LOG times the load's small-signal resistance, dLOG / d ln I over I."""
    front = sizer.front
    return (front.log_capacitance(corner, current) * front.log_step(corner, current)
            / front.load_current(corner, current))


def column_time_constant(sizer, corner, current):
    """The column capacitance through MP3's 1 / gm and the select gate."""
    block, follower = sizer.block, sizer.follower
    log = sizer.front.log_level(corner, current)
    vsg = follower.vsg(corner, log)
    gm = block.model("MP3", corner).transconductance(vsg, log + vsg)
    switch = sizer.column.switch_conductance("MN4", "MP4", corner, follower.column(corner, log))
    return block.targets["column_load_cap"] * (1.0 / gm + 1.0 / switch)


def thermal_rms(slope, temp_c, capacitance):
    """Rms of sqrt(n kT / 2C): shot noise of I through n UT / I into C."""
    return math.sqrt(slope * BOLTZMANN * (temp_c + 273.15) / (2.0 * capacitance))


@dataclass(frozen=True)
class Hand:
    corner:     str
    current:    float      # A of photocurrent
    log:        float      # V rms, n kT / 2C with the load's fitted slope factor
    resistance: float      # V rms, with the load's own dLOG / d ln I in place of n UT
    column:     float      # V rms on COL, from the resistance figure
    log_tau:    float      # s
    column_tau: float      # s


def hand(sizer, corner, current):
    front = sizer.front
    temp = sizer.block.corners[corner].temp
    ut = sizer.block.corners[corner].ut
    capacitance = front.log_capacitance(corner, current)
    log = thermal_rms(front.load_slope(corner, current), temp, capacitance)
    resistance = thermal_rms(front.log_step(corner, current) / ut, temp, capacitance)
    gain = sizer.follower.transfer(corner, front.log_level(corner, current))
    log_tau = log_time_constant(sizer, corner, current)
    column_tau = column_time_constant(sizer, corner, current)
    # Two poles in cascade pass tau1 / (tau1 + tau2) of the first one's variance
    column = gain * resistance * math.sqrt(log_tau / (log_tau + column_tau))
    return Hand(corner, current, log, resistance, column, log_tau, column_tau)


# ----------------------------------------------------------------------------
# Noise step, settling and window
# ----------------------------------------------------------------------------

def round_down(value):
    """Two significant figures, not above value."""
    unit = 10.0 ** (math.floor(math.log10(value)) - 1)
    return float(f"{math.floor(value / unit * (1 + 1e-12)) * unit:.2g}")


def round_up(value):
    """Two significant figures, not below value."""
    unit = 10.0 ** (math.floor(math.log10(value)) - 1)
    return float(f"{math.ceil(value / unit * (1 - 1e-12)) * unit:.2g}")


@dataclass(frozen=True)
class Plan:
    current: float        # A
    step:    float        # s between noise samples
    settle:  float        # s from the select edge to the window
    window:  float        # s

    @property
    def start(self):
        return readout.IDLE + self.settle

    @property
    def stop(self):
        return self.start + self.window

    def bandwidth(self, log_tau):
        """Noise bandwidth 1 / (2 dt) over the LOG pole 1 / (2 pi tau)."""
        return math.pi * log_tau / self.step


def plan(current, log_taus, column_taus):
    """Step from the fastest LOG pole, window and settling from the slowest corner."""
    if not log_taus or len(log_taus) != len(column_taus):
        raise NoiseError("the plan needs one LOG and one COL time constant for each corner")
    slowest = max(log + column for log, column in zip(log_taus, column_taus))
    return Plan(current=current,
                step=round_down(math.pi * min(log_taus) / BANDWIDTH),
                settle=round_up(SETTLE * slowest),
                window=round_up(WINDOW * slowest))


def plans(sizer):
    corners = list(sizer.block.corners)
    return [plan(current,
                 [log_time_constant(sizer, corner, current) for corner in corners],
                 [column_time_constant(sizer, corner, current) for corner in corners])
            for current in CURRENTS]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def measure(kind, current):
    lines = [f"linearize v({NODES['log']}) v({NODES['col']})"]
    for node, net in NODES.items():
        name = figure_name(node, kind, current)
        lines += [f"let {node}_mv = 1e3*v({net})",
                  f"let {node}_dev = {node}_mv-mean({node}_mv)",
                  f"let {name} = sqrt(mean({node}_dev*{node}_dev))"]
    lines.append("print " + " ".join(figure_name(node, kind, current) for node in NODES))
    return lines


def run_lines(entry):
    """One current with shot noise, then the same run without."""
    lines = [f"* {spoken(entry.current)}: noise step {entry.step:g} s, settling {entry.settle:g} s, "
             f"window {entry.window:g} s",
             f"alterparam iph0={entry.current:g}",
             f"alterparam tnoise={entry.step:g}",
             "alterparam shot=1",
             "reset",
             f"tran {entry.step:g} {readout.seconds(entry.stop)} {readout.seconds(entry.start)} {entry.step:g}"]
    lines += measure("rms", entry.current)
    lines += ["alterparam shot=0",
              "reset",
              f"tran {entry.step:g} {readout.seconds(entry.stop)} {readout.seconds(entry.start)} {entry.step:g}"]
    lines += measure("floor", entry.current)
    return lines


def control(entries):
    rows = topology.PIXELS_PER_COLUMN
    lines = [".control",
             "option numdgt=8",
             "",
             f"* Noise steps give at least {BANDWIDTH} LOG poles of bandwidth, and windows hold",
             f"* at least {WINDOW} correlation times of COL, at every corner of the sizing.",
             "* ngspice does not seed trnoise, so each run draws other noise.",
             "",
             "* Row 0 in its signal phase throughout, the other rows idle",
             f"alterparam tsig={HOLD:g}",
             f"alterparam frame={2 * rows * HOLD:g}"]
    for entry in entries:
        lines += [""] + run_lines(entry)
    lines.append(".endc")
    return lines


def deck(design, result, entries, header=""):
    title = (TITLE, "* noise.sp  Shot noise testbench of pixel_column")
    # Row 0 holds its signal phase throughout, so the shared bias lines carry
    # no step and the other columns are left out
    text = readout.preamble(design, result, title, header, lead_in=False, shared=False)
    # At the default reltol of 1e-3, COL wanders by tens of uV with shot noise off
    text += readout.tolerance(RELTOL)
    text += [*control(entries), ".end"]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Run and its figures
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_figures(output):
    """The deck's printed rms figures in V, every one present and readable once."""
    wanted = {figure_name(node, kind, current): (node, kind, current)
              for current in CURRENTS for kind in KINDS for node in NODES}
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in wanted:
            continue
        value = value.strip()
        if not NUMBER.match(value) or float(value) < 0:
            raise NoiseError(f"the noise run printed a line that cannot be read: {line.strip()!r}")
        if wanted[name] in figures:
            raise NoiseError(f"the noise run printed {name} twice")
        figures[wanted[name]] = float(value) * 1e-3
    missing = [name for name, key in wanted.items() if key not in figures]
    if missing:
        raise NoiseError(f"the noise run printed no {', '.join(missing)}")
    return figures


def simulate(design, sizer, result, corner, folder):
    """One run of the deck at a corner; its figures in V rms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(design, result, plans(sizer), readout.run_header(folder, result, corner))
    text, count = re.subn(r"^\.param vdd=\S+$", f".param vdd={corner.vdd:g}", text, flags=re.M)
    if count != 1:
        raise NoiseError("the noise deck has no single .param vdd line")
    status, output = kit.launch(text, folder, "noise")
    if status != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M):
        raise NoiseError(f"ngspice failed on {folder / 'noise.sp'} (see noise.out)")
    return read_figures(output)


def run(design, sizer, result, corners, folder, workers=2):
    """Figures of each corner, one ngspice run per corner in its own folder."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda corner: simulate(design, sizer, result, corner,
                                                     folder / corner.name), corners))
    return dict(zip((corner.name for corner in corners), runs))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def millivolts(value):
    return f"{value * 1e3:7.4f}"


def report(sizer, result, figures, command):
    """Simulated and hand figures of each corner run, with OUT from COL."""
    entries = {entry.current: entry for entry in plans(sizer)}
    lines = ["Shot noise of pixel 0 of pixel_column in its signal phase, mV rms",
             "",
             f"Command: {command}",
             "",
             f"{'corner':<8} {'current':>7} {'LOG':>7} {'nkT/2C':>7} {'load R':>7} {'COL':>7} "
             f"{'hand':>7} {'OUT':>7} {'floor':>7} {'load/ph':>7} {'tau LOG':>7} {'tau COL':>7} "
             f"{'poles':>6}"]
    for corner, values in figures.items():
        gains = result.figures[corner]["hold_gain"] * result.figures[corner]["buffer_gain"]
        for current in CURRENTS:
            item = hand(sizer, corner, current)
            entry = entries[current]
            log, column = values[("log", "rms", current)], values[("col", "rms", current)]
            floor = max(values[("log", "floor", current)], values[("col", "floor", current)])
            lines.append(
                f"{corner:<8} {spoken(current):>7} {millivolts(log)} {millivolts(item.log)} "
                f"{millivolts(item.resistance)} {millivolts(column)} {millivolts(item.column)} "
                f"{millivolts(column * gains)} {millivolts(floor)} "
                f"{sizer.front.load_current(corner, current) / current:7.2f} "
                f"{entry.window / item.log_tau:7.0f} "
                f"{entry.window / (item.log_tau + item.column_tau):7.0f} "
                f"{entry.bandwidth(item.log_tau):6.0f}")
    lines += [
        "",
        "LOG and COL are the rms about their mean over the window, with the pixel selected",
        "and MODE high. nkT/2C is the hand figure from the load's fitted slope factor and",
        "log_capacitance, and load R the same with the load's own dLOG / d ln I in place",
        "of n UT. The COL hand figure is load R times the follower gain, with the column",
        "pole in cascade. The load's channel noise would double the LOG variance, and a",
        "transient does not simulate it. The detector's channel multiplies the",
        "photocurrent and its shot noise by load/ph, the load current over the",
        "photocurrent, so where that is well above 1 the LOG variance rises above the hand",
        "figures by up to that ratio.",
        "",
        "OUT is COL times the hold and buffer gains of the sizing result. A read samples",
        "COL once, at the end of the signal phase. In the reference phase MN1 is off, so",
        "no photocurrent noise reaches LOG and the reference sample carries none.",
        "",
        "floor is the larger rms of LOG and COL in the same window with shot noise off.",
        "tau LOG and tau COL count the correlation times in the window, LOG's time constant",
        "and LOG's plus the column's, and poles is the noise bandwidth 1 / (2 dt) over the",
        "LOG pole. ngspice does not seed trnoise, so each run draws other noise and each",
        f"rms moves by about 1 / sqrt(2 N) from run to run, with N at least {WINDOW}.",
    ]
    return "\n".join(line.rstrip() for line in lines) + "\n"
