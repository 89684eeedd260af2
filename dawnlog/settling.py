# ============================================================================
# settling.py  Settling time of the readout bench's second read
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import readout, runlog

TOLERANCE    = 1e-3             # V, settled band around the final value
SECOND_POINT = 2e-6             # s after the select edge, where COL's error is budgeted


class SettlingError(Exception):
    pass


@dataclass(frozen=True)
class Settled:
    phase:    readout.Phase
    final:    float          # V
    time:     float          # s from the phase's first edge, or the phase's length
    settled:  bool           # False when the node leaves the band before the phase ends
    error:    float          # V, node minus final at the phase's end
    early:    float          # V, node minus final SECOND_POINT after the first edge


# ----------------------------------------------------------------------------
# Files written by the deck
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path.name} is missing from {path.parent}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SettlingError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise SettlingError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SettlingError(f"{path} line {number} cannot be read: {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SettlingError(f"{path} line {number} cannot be read: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise SettlingError(f"{path} holds fewer than two time points")
    table = {name: [row[names.index(name)] for row in rows] for name in columns}
    times = table["time"]
    # ngspice writes a breakpoint's time twice
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SettlingError(f"{path} has times that fall")
    return table


def read_finals(path, count):
    """Column operating points, one 'col_finalN = value' line each."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path.name} is missing from {path.parent}")
    finals = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("col_final"):
            raise SettlingError(f"{path} line cannot be read: {line.strip()!r}")
        try:
            finals[int(name[len("col_final"):])] = float(value)
        except ValueError:
            raise SettlingError(f"{path} line cannot be read: {line.strip()!r}") from None
    missing = [row for row in range(count) if row not in finals]
    if missing:
        raise SettlingError(f"{path} has no operating point for row {', '.join(map(str, missing))}")
    return [finals[row] for row in range(count)]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def interpolate(times, values, time):
    if time < times[0] or time > times[-1]:
        raise SettlingError(f"the waveform does not reach {time:.6g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    share = (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def settle_time(times, values, start, end, final, tolerance=TOLERANCE):
    """Time from start until the node stays within tolerance of final up to end.

    Returns (time, settled); a node outside the band at end never settled, and its
    time is the whole window."""
    if end <= start:
        raise SettlingError(f"empty window from {start:.6g} to {end:.6g} s")
    inside = [index for index, time in enumerate(times) if start < time < end]
    points = ([(start, interpolate(times, values, start))]
              + [(times[index], values[index]) for index in inside]
              + [(end, interpolate(times, values, end))])
    if abs(points[-1][1] - final) > tolerance:
        return end - start, False
    last = None
    for index in range(len(points) - 1, 0, -1):
        if abs(points[index - 1][1] - final) > tolerance:
            last = index
            break
    if last is None:
        return 0.0, True
    (time0, value0), (time1, value1) = points[last - 1], points[last]
    # Band edge crossed between the two points, on the side the earlier one left
    edge = final + math.copysign(tolerance, value0 - final)
    share = (value0 - edge) / (value0 - value1)
    return time0 + share * (time1 - time0) - start, True


def settle(folder, schedule, stretched, order="ascending"):
    """Every phase of the second read in one order, each against its own final value."""
    folder = Path(folder)
    waves = read_table(folder / readout.order_file("second", order), ("time", "v(col)", "v(out)"))
    long = read_table(folder / readout.order_file("long", order), ("time", "v(out)"))
    rows = max(phase.row for phase in schedule.phases(2)) + 1
    finals = read_finals(folder / readout.order_file("final", order), rows)
    results = []
    for phase, long_phase in zip(schedule.phases(2), stretched.phases(2)):
        values = waves[f"v({phase.node})"]
        if phase.name == "signal":
            final = finals[phase.row]
        else:
            final = interpolate(long["time"], long["v(out)"], long_phase.end)
        time, settled = settle_time(waves["time"], values, phase.start, phase.end, final)
        error = interpolate(waves["time"], values, phase.end) - final
        early = interpolate(waves["time"], values, phase.start + SECOND_POINT) - final
        results.append(Settled(phase, final, time, settled, error, early))
    return results


def largest_column_error(results):
    """The signal phase whose COL lies furthest from its level at SECOND_POINT,
    the first of equals."""
    signals = [result for result in results if result.phase.name == "signal"]
    if not signals:
        raise SettlingError("no signal phase to judge")
    chosen = signals[0]
    for result in signals[1:]:
        if abs(result.early) > abs(chosen.early):
            chosen = result
    return chosen


def slowest(results):
    """The longest settling, the first of equals."""
    if not results:
        raise SettlingError("no phase to judge")
    chosen = results[0]
    for result in results[1:]:
        if result.time > chosen.time:
            chosen = result
    return chosen


# ----------------------------------------------------------------------------
# Post script of the readout bench
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in (1, 2):
        print("usage: python -m dawnlog.settling DESIGN [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise SettlingError("no run folder given and SIGNOFF_DIR is not set")
        runlog.check(folder)
        design = design_module.load(argv[0])
        nominal, stretched = readout.timing(design), readout.timing(design, readout.STRETCH)
        results = {order: settle(folder, nominal, stretched, order) for order in readout.ORDERS}
    except (SettlingError, runlog.RunLogError, design_module.DesignError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    worst = {order: slowest(found) for order, found in results.items()}
    for order, found in results.items():
        for result in found:
            phase = result.phase
            state = "" if result.settled else "  not settled"
            print(f"* {order:<10} row {phase.row} {phase.name:<9} {phase.node} "
                  f"{result.time * 1e6:7.3f} us  final {result.final:.5f} V  "
                  f"error at end {result.error * 1e3:+.3f} mV{state}")
        print(f"* slowest in {order} order: row {worst[order].phase.row} {worst[order].phase.name}")
    chosen = slowest([worst[order] for order in readout.ORDERS])
    column = largest_column_error([result for found in results.values() for result in found])
    print(f"* largest COL error {SECOND_POINT * 1e6:g} us into the second read: "
          f"row {column.phase.row}")
    print(f"second_read_error_mv = {column.early * 1e3:.6g}")
    print(f"settle_us = {chosen.time * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
