# ============================================================================
# readout.py  Readout testbench and its row schedule
# ============================================================================

from dataclasses import dataclass

from . import kit, netlist, slope, topology
from .kit import CHARGE

PHOTOCURRENTS = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)   # A, pixel 0 to 4
START         = 1e-6          # s of idle column before the first read
EDGE          = 10e-9         # s, rise and fall of every control
MODE_DELAY    = 50e-9         # s from CLAMP low to MODE low
SELECT_END    = 60e-9         # s before the row's end, SEL falls
MODE_END      = 40e-9         # s before the row's end, MODE rises
ROW_END       = 20e-9         # s before the row's end, RS falls
NOISE_STEP    = 10e-9         # s between shot noise samples
STRETCH       = 10            # final-value run, reference and output phases
FRAME_STEP    = 20e-6         # s, largest time step of the frame wait
READ_STEP     = 10e-9         # s, largest time step while a row is read
PHASES        = ("signal", "reference", "output")


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    passage: int          # 1 first read, 2 one frame later
    row:     int
    name:    str
    start:   float        # s, the phase's first edge
    end:     float        # s, the next phase's first edge or SEL falling

    @property
    def node(self):
        return "col" if self.name == "signal" else "out"


@dataclass(frozen=True)
class Timing:
    phase:   float        # s, each phase of a row
    frame:   float        # s between a row's two reads
    stretch: float = 1.0  # reference and output phases of the second read, times phase

    def lengths(self, passage):
        """Signal, reference and output phase lengths of one read."""
        later = self.stretch if passage == 2 else 1.0
        return self.phase, self.phase * later, self.phase * later

    def row(self, passage):
        return sum(self.lengths(passage))

    def row_start(self, passage, row):
        return START + (passage - 1) * self.frame + row * self.row(passage)

    def phases(self, passage, rows=topology.PIXELS_PER_COLUMN):
        signal, reference, _ = self.lengths(passage)
        table = []
        for row in range(rows):
            start = self.row_start(passage, row)
            edges = (start, start + signal, start + signal + reference,
                     start + self.row(passage) - SELECT_END)
            for index, name in enumerate(PHASES):
                table.append(Phase(passage, row, name, edges[index], edges[index + 1]))
        return table

    def end(self, passage, rows=topology.PIXELS_PER_COLUMN):
        return self.row_start(passage, rows)


def timing(design, stretch=1.0):
    phase = design.targets["phase_time"]
    return Timing(phase=phase, frame=design.targets["frame_rows"] * 3 * phase, stretch=stretch)


def shot_amplitude(photocurrent, step=NOISE_STEP):
    """Rms of white shot noise sampled every step: sqrt(q I / dt)."""
    return (CHARGE * photocurrent / step) ** 0.5


# ----------------------------------------------------------------------------
# Controls as piecewise-linear sources
# ----------------------------------------------------------------------------

# Active window of each control in a row, as offsets from the row's start.
# The second read has its own reference and output lengths.
WINDOWS = {
    "select": ("0",                    f"rowt#-{ROW_END:g}"),
    "mode":   (f"tsig+{MODE_DELAY:g}", f"rowt#-{MODE_END:g}"),
    "clamp":  ("0",                    "tsig"),
    "output": ("tsig+tref#",           f"rowt#-{SELECT_END:g}"),
}


def edge_time(passage, row, offset, delay=0.0):
    """An edge as an expression of the deck's timing parameters."""
    text = "start" + ("+frame" if passage == 2 else "")
    text += "" if row == 0 else "-rowt#" if row == -1 else f"+{row}*rowt#"
    text += "" if offset == "0" else f"+{offset}"
    if delay:
        text += f"+{delay:g}"
    return "{" + text.replace("#", str(passage)) + "}"


def level(high):
    return "{vdd}" if high else "0"


def reads(rows=topology.PIXELS_PER_COLUMN):
    """Read slots in time order, as (passage, slot, pixel).

    The second pass opens with a read of the last pixel in slot -1, so that the
    column and OUT come to the first row from a read, as in operation, and not
    from the idle frame wait."""
    order = [(1, slot, slot) for slot in range(rows)]
    order.append((2, -1, rows - 1))
    order += [(2, slot, slot) for slot in range(rows)]
    return order


def waveform(window, pixels, active):
    """PWL points of a control that is active while the given pixels are read."""
    idle = not active
    points = [f"0 {level(idle)}"]
    for passage, slot, pixel in reads():
        if pixel not in pixels:
            continue
        for offset, now in zip(window, (active, idle)):
            points.append(f"{edge_time(passage, slot, offset)} {level(not now)}")
            points.append(f"{edge_time(passage, slot, offset, EDGE)} {level(now)}")
    return points


def source(name, node, points, dc):
    lines = [f"V{name} {node} 0 dc {dc} pwl("]
    lines += [f"+ {' '.join(points[index:index + 2])}" for index in range(0, len(points), 2)]
    lines.append("+ )")
    return "\n".join(lines)


def control_sources():
    rows = range(topology.PIXELS_PER_COLUMN)
    lines = []
    for row in rows:
        select = WINDOWS["select"]
        lines.append(source(f"rs{row}", f"RS{row}", waveform(select, [row], True),
                            f"{{vdd*sel{row}}}"))
        lines.append(source(f"rsb{row}", f"RSB{row}", waveform(select, [row], False),
                            f"{{vdd*(1-sel{row})}}"))
        lines.append(source(f"mode{row}", f"MODE{row}", waveform(WINDOWS["mode"], [row], False),
                            "{vdd}"))
        lines.append(source(f"modeb{row}", f"MODEB{row}", waveform(WINDOWS["mode"], [row], True),
                            "0"))
    lines.append(source("clamp_gate", "CLAMP", waveform(WINDOWS["clamp"], rows, True), "0"))
    lines.append(source("select_gate", "SEL", waveform(WINDOWS["output"], rows, True), "0"))
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

TITLE = "* readout  Five rows read twice, one frame apart"


def seconds(value):
    return f"{value:.6g}"


def photocurrent_sources():
    lines = []
    for row, current in enumerate(PHOTOCURRENTS):
        lines.append(f"Iph{row} PDW{row} PDD{row} dc {{iph{row}}} "
                     f"trnoise({{shot*sqrt(q*iph{row}/tnoise)}} {{shot*tnoise}} 0 0)")
    return lines


def instance():
    nets = {"VSS": "0"}
    ports = [nets.get(port, port) for port in topology.pixel_column_ports()]
    words = ["Xdut"] + ports + ["pixel_column"]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    lines.append(line)
    return "\n".join(lines)


def output_levels(schedule):
    """OUT at the end of each output phase of the first read."""
    return [f"meas tran out_level{phase.row} find v(out) at={seconds(phase.end)}"
            for phase in schedule.phases(1) if phase.name == "output"]


def measures(schedule):
    lines = output_levels(schedule)
    last = schedule.row_start(1, topology.PIXELS_PER_COLUMN - 1)
    lines.append(f"meas tran supply_mean avg i(vsupply) from={seconds(last)} "
                 f"to={seconds(last + schedule.row(1))}")
    return lines


def control(nominal, stretched):
    rows = topology.PIXELS_PER_COLUMN
    lead = nominal.phase / 5
    _, reference, output = stretched.lengths(2)
    lines = [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=8",
             "",
             "* First read with shot noise",
             f"tran {READ_STEP:g} {seconds(nominal.end(1))} 0 {READ_STEP:g}"]
    lines += measures(nominal)
    lines += [f"let swing_mv = 1e3*abs(out_level0-out_level{rows - 1})",
              "let column_current_ua = -1e6*supply_mean",
              "print swing_mv column_current_ua",
              "",
              "* Both reads without shot noise, for the settling of the second",
              "alterparam shot=0",
              "reset",
              f"tran {READ_STEP:g} {seconds(nominal.end(2))} "
              f"{seconds(nominal.row_start(2, -1) - lead)} {FRAME_STEP:g}",
              "wrdata readout_second.txt v(col) v(out)",
              "",
              "* Second read with long reference and output phases, for the final values of OUT",
              f"alterparam tref2={seconds(reference)}",
              f"alterparam tout2={seconds(output)}",
              "reset",
              f"tran {READ_STEP:g} {seconds(stretched.end(2))} "
              f"{seconds(stretched.row_start(2, -1) - lead)} {FRAME_STEP:g}",
              "wrdata readout_long.txt v(out)",
              "",
              "* Column operating point with each row selected and MODE high"]
    for row in range(rows):
        if row:
            lines.append(f"alterparam sel{row - 1}=0")
        lines += [f"alterparam sel{row}=1",
                  "reset",
                  "op",
                  f"let col_final{row} = v(col)",
                  f"print col_final{row} {'>' if row == 0 else '>>'} readout_final.txt"]
    lines.append(".endc")
    return lines


def preamble(design, result, title, header="", shot=1):
    """Title, parameters, sources and the pixel_column instance of a bench."""
    nominal = timing(design)
    signal, reference, output = nominal.lengths(1)
    rows = topology.PIXELS_PER_COLUMN
    biases = result.biases
    parameters = [
        ".param vdd=1.8",
        f".param shot={shot} q={CHARGE:.10g} tnoise={NOISE_STEP:g}",
        ".param " + " ".join(f"iph{row}={current:g}" for row, current in enumerate(PHOTOCURRENTS)),
        f".param ibias={biases['ibias_a']:.6g} iref={biases['iref_a']:.6g} "
        f"vclamp={biases['vclamp_v']:.4f}",
        f".param start={START:g} frame={seconds(nominal.frame)}",
        f".param tsig={seconds(signal)} tref1={seconds(reference)} tout1={seconds(output)}",
        f".param tref2={seconds(reference)} tout2={seconds(output)}",
        ".param rowt1={tsig+tref1+tout1} rowt2={tsig+tref2+tout2}",
        ".param " + " ".join(f"sel{row}=0" for row in range(rows)),
    ]
    rule = "* " + "=" * 76
    text = [title[0], rule, title[1], rule,
            "* Generated by `dawnlog build` from the sizing result; do not edit.", ""]
    if header:
        text += [header.rstrip("\n"), ""]
    text += parameters + [
        "",
        "* Supplies and bias currents",
        "Vsupply VDD    0 {vdd}",
        "Vpd     VPD    0 {vdd}",
        "Ibias   IBIAS  0 {ibias}",
        "Iref    IREF   0 {iref}",
        "Vclamp  VCLAMP 0 {vclamp}",
        "",
        "* Photocurrents with shot noise",
        *photocurrent_sources(),
        "",
        "* Row controls",
        *control_sources(),
        "",
        "* Rest of the column and the next stage",
        f"Ccol COL 0 {design.targets['column_load_cap']:g}",
        f"Cout OUT 0 {design.targets['output_load_cap']:g}",
        "",
        instance(),
        "",
    ]
    return text


def run_header(folder, result, corner):
    """Models and the schematic cells of a sizing result, for a bench's own runs."""
    lines = [kit.deck_header(corner)]
    for cell, text in netlist.cells(result.sizes).items():
        (folder / f"{cell}.spice").write_text(text)
        lines.append(f".include {cell}.spice")
    return "\n".join(lines) + "\n"


def deck(design, result, header=""):
    title = (TITLE, "* readout.sp  Readout testbench of pixel_column")
    text = preamble(design, result, title, header)
    text += [*control(timing(design), timing(design, STRETCH)), ".end"]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Slope bench
# ----------------------------------------------------------------------------

SLOPE_TITLE  = "* slope  Five rows read once without shot noise, for the decade slopes"
SLOPE_RELTOL = 1e-5


def slope_control(nominal):
    rows = topology.PIXELS_PER_COLUMN
    # The darkest decade at ff_hot spans about 10 mV on OUT, so the solver
    # tolerance is tightened where it would move that step by a few percent
    lines = [".control",
             "option numdgt=8",
             f"option reltol={SLOPE_RELTOL:g}",
             f"tran {READ_STEP:g} {seconds(nominal.end(1))} 0 {READ_STEP:g}"]
    lines += output_levels(nominal)
    for row in range(rows):
        lines.append(f"print out_level{row} {'>' if row == 0 else '>>'} {slope.LEVELS}")
    lines.append(".endc")
    return lines


def slope_deck(design, result, header=""):
    title = (SLOPE_TITLE, "* slope.sp  Log slope testbench of pixel_column")
    text = preamble(design, result, title, header, shot=0)
    text += [*slope_control(timing(design)), ".end"]
    return "\n".join(text) + "\n"
