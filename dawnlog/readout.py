# ============================================================================
# readout.py  Readout testbench and its row schedule
# ============================================================================

from dataclasses import dataclass

from . import kit, netlist, slope, topology
from .kit import CHARGE

PHOTOCURRENTS = (10e-12, 100e-12, 1e-9, 10e-9, 100e-9)   # A, ascending order
HOLD_CURRENT  = 1e-9          # A, the sixth row standing for the rest of the column
HOLD_ROW      = topology.PIXELS_PER_COLUMN
ORDERS        = ("ascending", "descending")
IDLE          = 1e-6          # s of idle column before the lead-in read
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
BIAS_SUPPLY   = "VDDB"        # column_bias, counted a fortieth to a column
SHARED_SUPPLY = "VDDN"       # the other columns on the shared lines


def photocurrents(order):
    """Photocurrent of each pixel, slot 0 read first."""
    if order not in ORDERS:
        raise ValueError(f"unknown photocurrent order {order!r}")
    return PHOTOCURRENTS if order == "ascending" else PHOTOCURRENTS[::-1]


def slot_of(order, decade):
    """Slot, and pixel, that carries the given decade of photocurrent."""
    return photocurrents(order).index(PHOTOCURRENTS[decade])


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

    @property
    def start(self):
        """First measured row of the first pass, after the lead-in read."""
        return IDLE + self.row(1)

    def row_start(self, passage, row):
        """Start of a slot; slot -1 is the sixth row's lead-in read."""
        return self.start + (passage - 1) * self.frame + row * self.row(passage)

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


def reads(rows=topology.PIXELS_PER_COLUMN, lead_in=True):
    """Read slots in time order, as (passage, slot, pixel).

    Each pass opens with a read of the sixth row in slot -1, so that COL and
    OUT come to the first measured row from a read, as in a 480-row column."""
    order = []
    for passage in (1, 2):
        if lead_in:
            order.append((passage, -1, HOLD_ROW))
        order += [(passage, slot, slot) for slot in range(rows)]
    return order


def spans(window, pixels, lead_in=True):
    """Active windows of a control as (on, off) edges, each (passage, slot, offset)."""
    return [((passage, slot, window[0]), (passage, slot, window[1]))
            for passage, slot, pixel in reads(lead_in=lead_in) if pixel in pixels]


def held_spans():
    """The sixth row's select, held from the end of the first pass through
    the frame wait to the end of its read before the second pass."""
    select = WINDOWS["select"]
    lead, _ = spans(select, [HOLD_ROW])
    return [lead, ((1, topology.PIXELS_PER_COLUMN, "0"), (2, -1, select[1]))]


def waveform(windows, active):
    """PWL points of a control, active inside the given windows."""
    idle = not active
    points = [f"0 {level(idle)}"]
    for edges in windows:
        for (passage, slot, offset), now in zip(edges, (active, idle)):
            points.append(f"{edge_time(passage, slot, offset)} {level(not now)}")
            points.append(f"{edge_time(passage, slot, offset, EDGE)} {level(now)}")
    return points


def source(name, node, points, dc):
    lines = [f"V{name} {node} 0 dc {dc} pwl("]
    lines += [f"+ {' '.join(points[index:index + 2])}" for index in range(0, len(points), 2)]
    lines.append("+ )")
    return "\n".join(lines)


def row_sources(row, select, mode, selected=None):
    """RS, RSB, MODE and MODEB of a row; selected names its operating-point switch."""
    high, low = (f"{{vdd*{selected}}}", f"{{vdd*(1-{selected})}}") if selected else ("0", "{vdd}")
    return [source(f"rs{row}", f"RS{row}", waveform(select, True), high),
            source(f"rsb{row}", f"RSB{row}", waveform(select, False), low),
            source(f"mode{row}", f"MODE{row}", waveform(mode, False), "{vdd}"),
            source(f"modeb{row}", f"MODEB{row}", waveform(mode, True), "0")]


def control_sources(lead_in=True):
    rows = list(range(topology.PIXELS_PER_COLUMN))
    lines = []
    for row in rows:
        lines += row_sources(row, spans(WINDOWS["select"], [row], lead_in),
                             spans(WINDOWS["mode"], [row], lead_in), f"sel{row}")
    everyone = rows + [HOLD_ROW]
    if lead_in:
        lines += row_sources(HOLD_ROW, held_spans(), spans(WINDOWS["mode"], [HOLD_ROW]))
    lines.append(source("clamp_gate", "CLAMP",
                        waveform(spans(WINDOWS["clamp"], everyone, lead_in), True), "0"))
    lines.append(source("select_gate", "SEL",
                        waveform(spans(WINDOWS["output"], everyone, lead_in), True), "0"))
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

TITLE = "* readout  Five rows read twice, one frame apart, in both orders"


def seconds(value):
    return f"{value:.6g}"


def pixel_current(row):
    """A pixel's photocurrent: decade iphN in slot N, or in reverse when not ascending.

    The decades stay parameters of their own, so that a run can darken one
    decade in both orders."""
    if row == HOLD_ROW:
        return f"iph{row}"
    last = topology.PIXELS_PER_COLUMN - 1
    return f"(ascending*iph{row}+(1-ascending)*iph{last - row})"


def photocurrent_sources(lead_in=True):
    rows = list(range(topology.PIXELS_PER_COLUMN)) + ([HOLD_ROW] if lead_in else [])
    return [f"Iph{row} PDW{row} PDD{row} dc {{{pixel_current(row)}}} "
            f"trnoise({{shot*sqrt(q*{pixel_current(row)}/tnoise)}} {{shot*tnoise}} 0 0)"
            for row in rows]


def wrapped(words):
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    lines.append(line)
    return "\n".join(lines)


def instance():
    """The column under test on one line.

    Sign-off renames xdut.xcolumn.buf for the extracted column only where the
    instance's first line ends in its cell's name."""
    nets = {"VSS": "0"}
    ports = [nets.get(port, port) for port in topology.pixel_column_ports()]
    return " ".join(["Xdut"] + ports + ["pixel_column"])


def bias_instance():
    """One column_bias, whose masters take the bench's bias currents."""
    nets = {"VSS": "0", "VDD": BIAS_SUPPLY}
    ports = [nets.get(port, port) for port in topology.BIAS_PORTS]
    return wrapped(["Xbias"] + ports + ["column_bias"])


# ----------------------------------------------------------------------------
# Other columns on the shared bias lines
# ----------------------------------------------------------------------------


# Each device of a column on a shared line, with its copies in one column,
# the net of the column under test that its drain follows and the drain's net
SHARED_DEVICES = (
    ("MLOAD", 1,                          "COL",              "NCOL"),
    ("MSRC",  1,                          "xdut.xcolumn.buf", "NBUF"),
    ("MP1",   topology.PIXELS_PER_COLUMN, "xdut.ref",         "NREF"),
)

SHARED_GATES = {"IBIAS": "IBIAS", "VBREF": "IREF"}


def neighbours(sizes, columns=topology.BIAS_COLUMNS - 1):
    """The other columns' devices on IBIAS and IREF, as the kit's devices.

    Each drain follows the net of the column under test through a
    voltage-controlled source, since every column switches with the same row."""
    lines = [f"* The other {columns} columns of column_bias load its lines. Their MLOAD and MSRC",
             "* sit on IBIAS and their pixels' MP1 on IREF, with drains following this",
             "* column's COL, BUF and REF, so the lines carry the gate capacitance and",
             f"* the drain kick of {columns + 1} columns switching together. "
             f"{SHARED_SUPPLY} feeds them apart",
             "* from the measured supply. One instance with m= stands for each device's",
             "* copies, since single instances gave the same figures in six times the",
             "* run time.",
             f"V{SHARED_SUPPLY.lower()} {SHARED_SUPPLY} 0 {{vdd}}"]
    lines += [f"E{drain.lower()} {drain} 0 {followed} 0 1"
              for _, _, followed, drain in SHARED_DEVICES]
    for name, copies, _, drain in SHARED_DEVICES:
        device = topology.DEVICES[name]
        pins = (drain, SHARED_GATES[device.pins[1]], SHARED_SUPPLY, SHARED_SUPPLY)
        standin = topology.Device(f"{name}_{columns}", device.kind, pins, device.role)
        lines.append(f"{netlist.device_line(standin, sizes[name])} m={columns * copies}")
    return lines


def held_row():
    """The sixth row on COL, with its own REF and one reference segment."""
    nets = {"VSS": "0", "VBREF": "IREF", "COL": "COL", "VPD": "VPD", "VDD": "VDD"}
    ports = [nets.get(port, f"{port}{HOLD_ROW}") for port in topology.PIXEL_PORTS]
    return wrapped([f"Xrow{HOLD_ROW}"] + ports + ["log_pixel"])


def output_levels(schedule, order="ascending"):
    """OUT at the end of each output phase of the first read, by decade."""
    ends = {phase.row: phase.end for phase in schedule.phases(1) if phase.name == "output"}
    return [f"meas tran out_level{decade} find v(out) at={seconds(ends[slot_of(order, decade)])}"
            for decade in range(len(PHOTOCURRENTS))]


def alter_order(order):
    photocurrents(order)
    return [f"alterparam ascending={int(order == 'ascending')}"]


def measures(schedule, order):
    lines = output_levels(schedule, order)
    brightest = schedule.row_start(1, slot_of(order, len(PHOTOCURRENTS) - 1))
    window = f"from={seconds(brightest)} to={seconds(brightest + schedule.row(1))}"
    lines.append(f"meas tran supply_mean avg i(vsupply) {window}")
    lines.append(f"meas tran bias_supply_mean avg i(vbias) {window}")
    return lines


def order_file(name, order):
    return f"readout_{name}_{order}.txt"


def order_control(nominal, stretched, order):
    rows = topology.PIXELS_PER_COLUMN
    lead = nominal.phase / 5
    _, reference, output = stretched.lengths(2)
    lines = [f"* {order.capitalize()} order of photocurrent",
             *alter_order(order),
             "alterparam shot=1",
             f"alterparam tref2={seconds(nominal.phase)}",
             f"alterparam tout2={seconds(nominal.phase)}",
             "reset",
             f"tran {READ_STEP:g} {seconds(nominal.end(1))} 0 {READ_STEP:g}"]
    lines += measures(nominal, order)
    lines += ["let swing_mv = 1e3*abs(out_level0-out_level4)",
              "* One column's supply and its share of column_bias",
              "let column_current_ua = "
              f"-1e6*(supply_mean+bias_supply_mean/{topology.BIAS_COLUMNS})",
              "print swing_mv column_current_ua",
              "",
              "* Both reads without shot noise, for the settling of the second",
              "alterparam shot=0",
              "reset",
              f"tran {READ_STEP:g} {seconds(nominal.end(2))} "
              f"{seconds(nominal.row_start(2, -1) - lead)} {FRAME_STEP:g}",
              f"wrdata {order_file('second', order)} v(col) v(out)",
              "",
              "* Second read with long reference and output phases, for the final values of OUT",
              f"alterparam tref2={seconds(reference)}",
              f"alterparam tout2={seconds(output)}",
              "reset",
              f"tran {READ_STEP:g} {seconds(stretched.end(2))} "
              f"{seconds(stretched.row_start(2, -1) - lead)} {FRAME_STEP:g}",
              f"wrdata {order_file('long', order)} v(out)",
              "",
              "* Column operating point with each row selected and MODE high"]
    for row in range(rows):
        if row:
            lines.append(f"alterparam sel{row - 1}=0")
        lines += [f"alterparam sel{row}=1",
                  "reset",
                  "op",
                  f"let col_final{row} = v(col)",
                  f"print col_final{row} {'>' if row == 0 else '>>'} {order_file('final', order)}"]
    lines.append(f"alterparam sel{rows - 1}=0")
    return lines


# Tightening this tenfold moved settle_us and slope_error_pct by less than
# 5 %, while at 1e-5 some operating points fell back to transient ones
RELTOL = 1e-4


def tolerance(reltol):
    """Solver tolerance as a deck line, since reset drops one set by option."""
    return ["* Solver tolerance", f".options reltol={reltol:g}", ""]


def control(nominal, stretched):
    lines = [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=8"]
    for order in ORDERS:
        lines += [""] + order_control(nominal, stretched, order)
    lines.append(".endc")
    return lines


def preamble(design, result, title, header="", shot=1, lead_in=True, shared=True):
    """Title, parameters, sources and the pixel_column instance of a bench.

    With lead_in, the sixth row sits on COL and opens each pass, and with
    shared, the other columns of column_bias load its lines."""
    nominal = timing(design)
    signal, reference, output = nominal.lengths(1)
    rows = topology.PIXELS_PER_COLUMN
    biases = result.biases
    currents = [f"iph{row}={current:g}" for row, current in enumerate(PHOTOCURRENTS)]
    if lead_in:
        currents.append(f"iph{HOLD_ROW}={HOLD_CURRENT:g}")
    parameters = [
        ".param vdd=1.8",
        f".param shot={shot} q={CHARGE:.10g} tnoise={NOISE_STEP:g}",
        ".param " + " ".join(currents) + " ascending=1",
        f".param ibias={biases['ibias_a']:.6g} iref={biases['iref_a']:.6g} "
        f"vclamp={biases['vclamp_v']:.4f}",
        f".param start={seconds(nominal.start if lead_in else IDLE)} "
        f"frame={seconds(nominal.frame)}",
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
        "* Supplies and bias currents; column_bias has a supply of its own",
        "Vsupply VDD    0 {vdd}",
        f"Vbias   {BIAS_SUPPLY}   0 {{vdd}}",
        "Vpd     VPD    0 {vdd}",
        "Ibias   IBIAS  0 {ibias}",
        "Iref    IREF   0 {iref}",
        "Vclamp  VCLAMP 0 {vclamp}",
        "",
        "* Photocurrents with shot noise",
        *photocurrent_sources(lead_in),
        "",
        "* Row controls",
        *control_sources(lead_in),
        "",
        "* Rest of the column and the next stage",
        f"Ccol COL 0 {design.targets['column_load_cap']:g}",
        f"Cout OUT 0 {design.targets['output_load_cap']:g}",
        "",
        "* Shared bias masters and the column",
        bias_instance(),
        instance(),
    ]
    if shared:
        text += ["", *neighbours(result.sizes)]
    if lead_in:
        text += ["", "* Sixth row, standing for the rest of the column", held_row()]
    return text + [""]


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
    text += tolerance(RELTOL)
    text += [*control(timing(design), timing(design, STRETCH)), ".end"]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Slope bench
# ----------------------------------------------------------------------------

SLOPE_TITLE  = "* slope  Five rows read once without shot noise, in both orders"


def slope_control(nominal):
    lines = [".control",
             "option numdgt=8"]
    for order in ORDERS:
        lines += ["", f"* {order.capitalize()} order of photocurrent", *alter_order(order),
                  "reset", f"tran {READ_STEP:g} {seconds(nominal.end(1))} 0 {READ_STEP:g}"]
        lines += output_levels(nominal, order)
        for decade in range(len(PHOTOCURRENTS)):
            lines.append(f"print out_level{decade} {'>' if decade == 0 else '>>'} "
                         f"{slope.levels_file(order)}")
    lines.append(".endc")
    return lines


def slope_deck(design, result, header=""):
    title = (SLOPE_TITLE, "* slope.sp  Log slope testbench of pixel_column")
    text = preamble(design, result, title, header, shot=0)
    text += tolerance(RELTOL)
    text += [*slope_control(timing(design)), ".end"]
    return "\n".join(text) + "\n"
