# ============================================================================
# screen.py  Model bin screen of transistor sizes per corner
# ============================================================================

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .kit import DEVICE_KINDS, PREFIX

SCREEN_DRAIN  = 1.62                # V across each off device, the least VDD

# Below this channel current (A) the solver's own floor sets the figure, so a
# smaller current compares as the floor and never refuses
CHANNEL_FLOOR = 1e-15

# Process speed, with sf and fs at tt's rank so that only ff is faster than them
PROCESS_RANK = {"ss": 0, "tt": 1, "sf": 1, "fs": 1, "ff": 2}

CHECK_HEADER = re.compile(r"^Checking parameters for .* model x(\d+):(\S+)\s*$")
CHANNEL_LINE = re.compile(r"^channel(\d+)\s*=(.*)$")


class ScreenError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    w:    float     # um, all fingers
    l:    float     # um
    nf:   int

    def instance(self, index, drain, gate, source, body):
        return (f"x{index} {drain} {gate} {source} {body} {PREFIX}{self.kind} "
                f"w={self.w:g} l={self.l:g} nf={self.nf}")


@dataclass(frozen=True)
class Finding:
    name:   str
    kind:   str
    w:      float   # um, all fingers
    l:      float   # um
    nf:     int
    corner: str
    reason: str

    def describe(self):
        return (f"{self.name} {self.kind} w={self.w:g} l={self.l:g} nf={self.nf} "
                f"refused at {self.corner}: {self.reason}")


def amps(value, digits=3):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {unit}"
    return f"{value / 1e-15:.{digits}g} fA"


def digits_apart(first, second):
    """Fewest significant digits, from three, that tell two currents apart."""
    for digits in range(3, 7):
        if amps(first, digits) != amps(second, digits):
            return digits
    return 6


# ----------------------------------------------------------------------------
# Decks and their output
# ----------------------------------------------------------------------------

def deck(sizes, corner):
    """Every size off at once, each sensed at its source by its own zero-volt source.

    The body is tied to the source potential on a node of its own, so that
    junction and gate-induced drain leakage bypass the sense source."""
    lines = [f"* model bin screen, {corner.process} at {corner.temp:g} C",
             kit.deck_header(corner).rstrip("\n"),
             f"vhigh high 0 {SCREEN_DRAIN:g}"]
    for index, size in sizes.items():
        if DEVICE_KINDS[size.kind]["polarity"] == "n":
            lines += [f"vd{index} d{index} 0 {SCREEN_DRAIN:g}",
                      f"vs{index} s{index} 0 0",
                      size.instance(index, f"d{index}", "0", f"s{index}", "0")]
        else:
            lines += [f"vs{index} high s{index} 0",
                      size.instance(index, "0", "high", f"s{index}", "high")]
    lines += [".control", "op"]
    lines += [f"echo channel{index} = $&i(vs{index})" for index in sizes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_check(output, where):
    """Fatal lines of the kit's parameter check, by instance index and bin.

    A Fatal line counts only under its instance's header. One anywhere else
    means the output is not what the screen knows how to read."""
    refused = {}
    current = None
    for line in output.splitlines():
        text = line.strip()
        header = CHECK_HEADER.match(text)
        if header:
            current = (int(header.group(1)), header.group(2))
        elif text.startswith("Fatal:"):
            if current is None:
                raise ScreenError(f"{where}: Fatal line outside any parameter check: {text}")
            refused.setdefault(current, []).append(text)
        elif not text.startswith("Warning:"):
            current = None
    return refused


def parse_currents(output, indices, where):
    """Channel off current of each instance index, from its echo line."""
    printed = {}
    for line in output.splitlines():
        match = CHANNEL_LINE.match(line.strip())
        if match:
            printed[int(match.group(1))] = match.group(2).strip()
    currents = {}
    for index in indices:
        if index not in printed:
            raise ScreenError(f"{where}: no channel off current printed for x{index}")
        try:
            value = float(printed[index])
        except ValueError:
            raise ScreenError(f"{where}: channel off current of x{index} cannot be read: "
                              f"{printed[index]!r}") from None
        if not math.isfinite(value):
            raise ScreenError(f"{where}: channel off current of x{index} is {value}")
        currents[index] = abs(value)        # sign follows polarity
    return currents


# ----------------------------------------------------------------------------
# Runs at one model corner
# ----------------------------------------------------------------------------

def model_folder(corner):
    return f"{corner.process}_{corner.temp:g}C"


def screen_model_corner(sizes, corner, folder):
    """Channel off currents of the sizes that pass the parameter check, and reasons for the rest.

    ngspice stops at the first instance that fails the check, so each failing
    size is dropped in turn and the rest run again."""
    shutil.rmtree(folder, ignore_errors=True)
    remaining = dict(sizes)
    refusals = {}
    run = 0
    while remaining:
        run += 1
        name = f"run{run}"
        where = Path(folder) / f"{name}.out"
        try:
            status, output = kit.launch(deck(remaining, corner), folder, name, model_checks=True)
        except kit.KitError as error:
            raise ScreenError(f"{where}: {error}") from None
        refused = parse_check(output, where)

        if refused:
            for (index, model), fatals in refused.items():
                if index not in remaining:
                    raise ScreenError(f"{where}: parameter check names x{index}, "
                                      f"which the deck does not hold")
                refusals[index] = (f"bin {model} out of range at {corner.process} "
                                   f"{corner.temp:g} C ({' '.join(fatals)})")
                del remaining[index]
            continue

        if status != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M):
            raise ScreenError(f"{where}: ngspice failed with status {status} "
                              f"and no parameter check to blame")
        return parse_currents(output, remaining, where), refusals
    return {}, refusals


# ----------------------------------------------------------------------------
# Corners compared
# ----------------------------------------------------------------------------

def rank(corner):
    if corner.process not in PROCESS_RANK:
        raise ScreenError(f"corner {corner.name} has process {corner.process!r}, "
                          f"which the screen cannot rank (known: {', '.join(PROCESS_RANK)})")
    return PROCESS_RANK[corner.process]


def faster(fast, slow):
    """Whether corner fast is at least as hot and of a strictly faster process."""
    return fast.temp >= slow.temp and rank(fast) > rank(slow)


def floored(current):
    return max(current, CHANNEL_FLOOR)


def shown(current, digits):
    if current < CHANNEL_FLOOR:
        return f"the {amps(CHANNEL_FLOOR)} floor"
    return amps(current, digits)


def compare(corners, currents):
    """Reasons by (key, corner name) where a channel off current exceeds a faster corner's.

    currents holds {key: amps} by corner name. A key that a corner lacks, as
    after a failed parameter check, is not compared there. A current below
    CHANNEL_FLOOR compares as the floor."""
    reasons = {}
    for slow in corners:
        for key, slow_current in currents[slow.name].items():
            lower = {fast.name: currents[fast.name][key] for fast in corners
                     if faster(fast, slow) and key in currents[fast.name]
                     and floored(slow_current) > floored(currents[fast.name][key])}
            if not lower:
                continue
            digits = max(digits_apart(slow_current, floored(current)) for current in lower.values())
            listed = " and ".join(f"{shown(current, digits)} at {name}"
                                  for name, current in lower.items())
            reasons[(key, slow.name)] = (f"channel off current {amps(slow_current, digits)} "
                                         f"at {slow.name} is above {listed}")
    return reasons


# ----------------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------------

def distinct_sizes(devices):
    """Transistor sizes numbered from 1, each with the device names that share it."""
    names = {}
    for name, kind, width, length, count in devices:
        if kind not in DEVICE_KINDS:
            raise ScreenError(f"device {name} is of kind {kind!r}, which the kit does not list")
        if not DEVICE_KINDS[kind]["polarity"]:
            continue
        if not (width > 0 and length > 0 and count >= 1 and count == int(count)):
            raise ScreenError(f"device {name} has no size to screen: "
                              f"w={width} l={length} nf={count}")
        size = Size(kind, round(width, 3), round(length, 3), int(count))
        names.setdefault(size, []).append(name)
    return dict(enumerate(names, start=1)), names


def screen(devices, corners, folder, workers=2):
    """Findings for sizes that fail the model check or conduct more channel current off
    than at a faster corner.

    devices holds (name, kind, total width, length, fingers) in um."""
    corners = list(corners)
    if not corners:
        raise ScreenError("the model bin screen has no corner to run")
    if workers < 1:
        raise ScreenError(f"the model bin screen needs at least one worker, not {workers}")
    for corner in corners:
        rank(corner)
    sizes, names = distinct_sizes(devices)
    if not sizes:
        raise ScreenError("the model bin screen has no transistor to run")

    # One run folder per process and temperature
    runs = kit.model_corners(corners)
    folder = Path(folder)
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        outcomes = dict(zip(((corner.process, corner.temp) for corner in runs), pool.map(
            lambda corner: screen_model_corner(sizes, corner, folder / model_folder(corner)),
            runs)))
    finally:
        pool.shutdown(cancel_futures=True)

    reasons, currents = {}, {}
    for corner in corners:
        passed, refused = outcomes[(corner.process, corner.temp)]
        currents[corner.name] = passed
        for index, reason in refused.items():
            reasons[(index, corner.name)] = reason
    reasons.update(compare(corners, currents))

    findings = []
    for index, size in sizes.items():
        for name in names[size]:
            for corner in corners:
                reason = reasons.get((index, corner.name))
                if reason:
                    findings.append(Finding(name, size.kind, size.w, size.l, size.nf,
                                            corner.name, reason))
    return findings


def classify(findings, fixed):
    """Errors and warnings. A device fixed by the design file only warns."""
    errors, warnings = [], []
    for finding in findings:
        if finding.name in fixed:
            warnings.append(f"{finding.describe()}, fixed by the design file and built as given")
        else:
            errors.append(finding.describe())
    return errors, warnings
