# ============================================================================
# crossings.py  Slope testbench at the crossing corners, beside its prediction
# ============================================================================

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

from . import dark, slope
from .kit import KitError, read_corners, read_toml

CONFIG = Path("studies/logpixel_crossings.toml")
SIZING = Path("build/logpixel/sizing.json")
FOLDER = Path("build/crossings")
BENCH  = "slope"
UNLIT  = "iph0=0"                       # first row dark, for the unlit level

# Rows that the slope testbench's OUT levels judge, by their names in the limits
SLOPE_ROW = "log_slope_error"
SWING_ROW = "output_swing"

RUN_LINE = re.compile(rf"^{BENCH} (\S+?)(?: \S+=\S+)*: (.*)$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and prediction
# ----------------------------------------------------------------------------

def configuration(path):
    """Corners of the configuration's included limits files, and the two rows' limits."""
    data = read_toml(path, "sign-off configuration", CrossingError)
    included = data.get("include")
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not included:
        raise CrossingError(f"{path} includes no limits file")
    corners, rows = [], {}
    for name in included:
        try:
            corners += read_corners(name)
        except KitError as error:
            raise CrossingError(str(error)) from None
        for row in read_toml(name, "limits file", CrossingError).get("spec", []):
            rows[row.get("name")] = row
    try:
        limits = {"slope_error_pct": float(rows[SLOPE_ROW]["max"]),
                  "swing_mv":        float(rows[SWING_ROW]["min"])}
    except (KeyError, TypeError, ValueError):
        raise CrossingError(f"{path} includes no {SLOPE_ROW} row with a max and "
                            f"{SWING_ROW} row with a min") from None
    return corners, limits


def prediction(path):
    """The sizing result's figures at the locked and the crossing corners."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"sizing result {path} is missing; run `make`")
    try:
        data = json.loads(path.read_text())
        return SimpleNamespace(figures=dict(data["figures"]), crossings=dict(data["crossings"]))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"sizing result {path} cannot be read: {error}") from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, corners, folder, jobs, at=None):
    """One `signoff sim` of the slope testbench at every corner; its output is kept."""
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(folder)]
    if at:
        command += ["--at", at]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingError("signoff is not on PATH") from None
    output = done.stdout + done.stderr
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sim.log").write_text(" ".join(command) + "\n" + output)
    return output


def span(text):
    """A printed value, or the least and greatest of 'low..high' where the
    testbench's two photocurrent orders gave two values."""
    low, dots, high = text.partition("..")
    try:
        values = (float(low), float(high) if dots else float(low))
    except ValueError:
        return (math.nan, math.nan)
    return (min(values), max(values))


def run_figures(output, corners):
    """OUT levels, least swing and slope error of each corner, from the lines
    that `signoff sim` prints. A level of two orders counts at its middle."""
    printed = {}
    for line in output.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match.group(1) not in corners:
            continue
        values = {}
        for part in match.group(2).split(","):
            name, equals, value = part.strip().partition("=")
            values[name] = span(value) if equals else (math.nan, math.nan)
        printed[match.group(1)] = values
    names = [f"{slope.LEVEL_KEY}{row}" for row in range(slope.DECADES + 1)] + ["slope_error_pct"]
    figures = {}
    for corner in corners:
        values = printed.get(corner, {})
        if not all(math.isfinite(bound) for name in names
                   for bound in values.get(name, (math.nan, math.nan))):
            raise CrossingError(f"the slope testbench printed no OUT levels or slope error "
                                f"at {corner}")
        first, last = values[names[0]], values[names[-2]]
        least = min(abs(a - b) for a in first for b in last)
        figures[corner] = {"levels": [sum(values[name]) / 2.0 for name in names[:-1]],
                           "swing_mv": 1e3 * least,
                           "slope_error_pct": values["slope_error_pct"][1]}
    return figures


# ----------------------------------------------------------------------------
# Rows and report
# ----------------------------------------------------------------------------

def judged(figures, limits):
    """Slope error and swing of one corner, and the rows they miss."""
    swing = figures["swing_mv"]
    missed = []
    if not figures["slope_error_pct"] <= limits["slope_error_pct"]:
        missed.append(SLOPE_ROW)
    if not swing >= limits["swing_mv"]:
        missed.append(SWING_ROW)
    return swing, missed


def corner_label(corner):
    passives = "" if corner.res == "typical" else f", {corner.res} passives"
    return f"{corner.process} {corner.temp:g} C {corner.vdd:.2f} V{passives}"


def report(corners, result, lit, unlit, limits, command, commit):
    lines = ["Darkest decade at the crossing corners", "",
             f"  made by `{command}` at commit {commit}",
             "  extracted pixel_column, slope testbench, prediction from the sizing result", "",
             "Step on OUT, predicted beside simulated", "",
             f"  {'corner':<21} {'conditions':<31}{'10 pA to 100 pA mV':>22}{'error':>8}"
             f"{'unlit to 10 pA mV':>22}{'next row':>10}",
             f"  {'':<21} {'':<31}{'pred':>11}{'sim':>11}{'%':>8}{'pred':>11}{'sim':>11}"
             f"{'moved mV':>10}"]
    misses = []
    for corner in corners:
        decade = dark.darkest_decade(result, corner.name)
        simulated = slope.decade_slopes(lit[corner.name]["levels"])[0]
        # OUT falls as light rises, so an unlit pixel reads above the 10 pA one
        dark_levels, lit_levels = unlit[corner.name]["levels"], lit[corner.name]["levels"]
        unlit_step = 1e3 * (dark_levels[0] - lit_levels[0])
        moved = 1e3 * (dark_levels[1] - lit_levels[1])
        error = 100.0 * abs(simulated - decade.step_mv) / decade.step_mv
        lines.append(f"  {corner.name:<21} {corner_label(corner):<31}{decade.step_mv:>11.2f}"
                     f"{simulated:>11.2f}{error:>8.1f}{decade.unlit_step_mv:>11.2f}"
                     f"{unlit_step:>11.2f}{moved:>+10.2f}")
    lines += ["", "  Next row moved is the 100 pA row of the unlit run less that of the first run.",
              "", "Dark current at 10 pA and each mechanism's share, predicted", "",
              f"  {'corner':<21}{'LOG mV':>8}{'dark pA':>10}"
              + "".join(f"{dark.MECHANISM_NAMES[name]:>24}" for name in dark.MECHANISMS)]
    for corner in corners:
        decade = dark.darkest_decade(result, corner.name)
        parts = decade.shares
        lines.append(f"  {corner.name:<21}{1e3 * decade.log_level_v:>8.2f}{1e12 * decade.dark_a:>10.4f}"
                     + "".join(f"{100.0 * parts[name]:>23.2f}%" for name in dark.MECHANISMS))
    lines += ["", f"  The model has no junction current of the {', '.join(dark.UNMODELLED)}.", "",
              "Rows from the slope testbench", "",
              f"  {'corner':<21}{'slope error %':>15}{'swing mV':>11}   rows missed",
              f"  {'limit':<21}{limits['slope_error_pct']:>15g}{limits['swing_mv']:>11g}"]
    for corner in corners:
        swing, missed = judged(lit[corner.name], limits)
        misses += [(corner.name, row) for row in missed]
        lines.append(f"  {corner.name:<21}{lit[corner.name]['slope_error_pct']:>15.2f}{swing:>11.1f}"
                     f"   {', '.join(missed) or 'none'}")
    return "\n".join(lines) + "\n", misses


def commit_name():
    """The checked-out commit, marked where the worktree holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dawnlog.crossings",
        description="Runs the slope testbench on the extracted pixel_column at every corner "
                    "of the crossing configuration and writes it beside the prediction.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--sizing", type=Path, default=SIZING)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m dawnlog.crossings"] + (argv if argv is not None else sys.argv[1:]))
    try:
        corners, limits = configuration(arguments.config)
        result = prediction(arguments.sizing)
        for corner in corners:
            dark.darkest_decade(result, corner.name)
        names = [corner.name for corner in corners]
        lit = run_figures(simulate(arguments.config, names, arguments.folder / "lit",
                                   arguments.jobs), names)
        unlit = run_figures(simulate(arguments.config, names, arguments.folder / "unlit",
                                     arguments.jobs, UNLIT), names)
        text, misses = report(corners, result, lit, unlit, limits, command, commit_name())
    except (CrossingError, dark.DarkError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (arguments.folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"wrote {arguments.folder / 'report.txt'}")
    for corner, row in misses:
        print(f"missed: {row} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
