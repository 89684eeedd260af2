# ============================================================================
# dark_levers.py  Darkest decade against the load's size and a bias into LOG
# ============================================================================

import argparse
import sys
from contextlib import contextmanager
from pathlib import Path

from dawnlog import cli, dark, design, front, models, pixel

TABLE = Path("dawnlog/data/devices.toml")
LOADS = ((4.71, 1.0, 4), (4.71, 1.0, 2), (4.71, 1.0, 1), (4.71, 4.0, 8), (4.71, 8.0, 8))
BIASES = (10e-12, 100e-12)               # A into LOG
COLD = "ss_cold"
HOT_TEMP = 85.0


@contextmanager
def bias_into_log(current):
    """A bias current added where the prediction adds MN3's leak, at every corner."""
    original = front.Front.leakage
    front.Front.leakage = lambda self, corner: original(self, corner) + current
    try:
        yield
    finally:
        front.Front.leakage = original


def lever(loaded, table, load=None, bias=0.0):
    """The sizing with the load fixed or a bias into LOG, and what it gives."""
    fixed = dict(loaded.fixed)
    if load:
        fixed["MN2"] = {"w": load[0], "l": load[1], "nf": load[2]}
    variant = design.Design(path=loaded.path, block=loaded.block, limits=loaded.limits,
                            targets=loaded.targets, choices=loaded.choices, fixed=fixed,
                            crossings=loaded.crossings)
    corners, crossings = cli.corner_sets(variant)
    with bias_into_log(bias):
        result = pixel.size(variant, corners, table, crossings)
    budgets = {budget.name: budget.value for budget in result.budgets if budget.corner == COLD}
    hot = [corner.name for corner in corners + crossings if corner.temp == HOT_TEMP]
    cold = result.figures[COLD]
    outputs = cold["slope_output_levels_v"]
    levels = cold["slope_log_levels_v"]
    return {"steps":      {name: dark.darkest_decade(result, name).step_mv for name in hot + [COLD]},
            "load_ic":    budgets["load_ic"],
            "headroom_v": budgets["headroom"],
            "swing_v":    abs(outputs[0] - outputs[-1]),
            # The full model's top decade on LOG over the law's, which the testbench follows
            "top_excess": cold["decade_slopes_mv"][-1] / (1e3 * (levels[-1] - levels[-2])) - 1.0}


def table_text(rows):
    names = list(rows[0][1]["steps"])
    lines = ["Darkest decade on OUT, 10 pA to 100 pA (mV), and the costs at ss_cold", "",
             f"  {'lever':<24}" + "".join(f"{name:>19}" for name in names)
             + f"{'load IC':>9}{'headroom mV':>13}{'swing mV':>10}{'top decade %':>14}"]
    for label, row in rows:
        lines.append(f"  {label:<24}" + "".join(f"{row['steps'][name]:>19.1f}" for name in names)
                     + f"{row['load_ic']:>9.3f}{1e3 * row['headroom_v']:>13.0f}"
                     f"{1e3 * row['swing_v']:>10.0f}{100.0 * row['top_excess']:>+14.1f}")
    lines += ["",
              "  The load IC is taken at the largest load current of any locked corner, the",
              "  headroom in the reference phase. Swing is OUT from 10 pA to 100 nA on the slope",
              "  prediction. Top decade is the full model's step on LOG from 10 nA to 100 nA over",
              "  the weak-inversion law's, which the testbench's error there follows."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Darkest decade against the load's size and a bias into LOG, from the "
                    "project's root",
        epilog="example: PYTHONPATH=$PWD .venv/bin/python tests/dark_levers.py "
               "designs/logpixel.toml")
    parser.add_argument("design", type=Path)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)
    try:
        loaded = design.load(arguments.design)
        table = models.load(arguments.table)
        rows = [("as sized", lever(loaded, table))]
        for load in LOADS:
            rows.append((f"MN2 {load[0]:g}/{load[1]:g} um x {load[2]}", lever(loaded, table, load)))
        for bias in BIASES:
            rows.append((f"{bias * 1e12:g} pA into LOG", lever(loaded, table, bias=bias)))
    except (design.DesignError, models.ModelError, pixel.SizingError, dark.DarkError,
            cli.kit.KitError) as error:
        print(f"dark levers: {error}", file=sys.stderr)
        return 1
    print(table_text(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
