# ============================================================================
# report.py  Sizing report and machine-readable result
# ============================================================================

import json

from . import dark
from .column import MIRRORS
from .pixel import total_width, worst_budgets

BUDGET_ORDER = ("load_ic", "select_drop", "headroom", "chain_swing", "hold_ratio",
                "clamp_window", "clamp_switch", "recovery", "leakage", "reference_drive",
                "column_current", "settling", "finger_fit", "fpn_ratio")
SHARE_HEADS  = {"reverse": "reverse", "switch": "MN3 leak", "detector": "detector"}


def text(result):
    lines = ["Sizes (w is one finger)", ""]
    lines.append(f"  {'device':<7} {'w um':>7} {'l um':>7} {'nf':>3} {'W total':>8}")
    for name, size in result.sizes.items():
        lines.append(f"  {name:<7} {size['w']:>7.2f} {size['l']:>7.2f} {size.get('nf', 1):>3} "
                     f"{total_width(size):>8.2f}")
    lines += ["", "Bench biases", ""]
    biases = result.biases
    units = f"{biases['bias_fingers']} units of"
    lines.append(f"  IBIAS  {biases['ibias_a'] * 1e9:8.1f} nA, {units} "
                 f"{biases['bias_unit_a'] * 1e9:.1f} nA")
    lines.append(f"  IREF   {biases['iref_a'] * 1e9:8.1f} nA, {units} "
                 f"{biases['reference_segment_a'] * 1e9:.1f} nA")
    lines.append(f"  VCLAMP {biases['vclamp_v']:8.3f} V")
    lines += ["", "Budgets, every corner", ""]
    corners = list(result.figures)
    lines.append(f"  {'budget':<15}" + "".join(f"{name:>10}" for name in corners) + "   limit")
    names = [name for name in BUDGET_ORDER if any(b.name == name for b in result.budgets)]
    for name in names:
        row = {b.corner: b for b in result.budgets if b.name == name}
        first = next(iter(row.values()))
        cells = ""
        for corner in corners:
            budget = row.get(corner)
            cells += f"{'':>10}" if budget is None else f"{budget.show(budget.value) + (' ' if budget.met else '*'):>10}"
        relation = "<=" if first.sense == "max" else ">="
        lines.append(f"  {name:<15}{cells}   {relation} {first.show(first.limit)}")
    lines += ["", "  * broken", ""] + mirror_lines(result) + ["Worst corner of each budget", ""]
    for budget in worst_budgets(result):
        lines.append(f"  {budget.describe()}")
    for note in result.notes:
        lines.append(f"  note: {note}")
    return "\n".join(lines + [""] + dark_lines(result) + [""] + fpn_lines(result))


def mirror_lines(result):
    """Each mirror's current over its master's at every corner, beside its W/L ratio."""
    corners = [name for name in result.figures if "mirror_ratios" in result.figures[name]]
    if not corners:
        return []
    lines = ["Mirror ratios, every corner", "",
             f"  {'mirror':<7}{'master':<8}{'W/L':>7}" + "".join(f"{name:>10}" for name in corners)]
    for mirror, master in MIRRORS.items():
        sizes = result.sizes
        nominal = ((total_width(sizes[mirror]) / sizes[mirror]["l"])
                   / (total_width(sizes[master]) / sizes[master]["l"]))
        lines.append(f"  {mirror:<7}{master:<8}{nominal:>7.3f}"
                     + "".join(f"{result.figures[name]['mirror_ratios'][mirror]:>10.3f}"
                               for name in corners))
    return lines + ["", "  masters as diodes at IBIAS and IREF, mirrors 1 V below VDD", ""]


def dark_lines(result):
    """The darkest decade at every corner, with each mechanism's share of its dark current."""
    lines = ["Darkest decade, every corner", ""]
    heads = [SHARE_HEADS[name] for name in dark.MECHANISMS]
    lines.append(f"  {'corner':<21}{'step':>7}{'unlit':>7}{'LOG':>7}{'dark':>9}"
                 + "".join(f"{head:>9}" for head in heads) + "  largest")
    lines.append(f"  {'':<21}{'mV':>7}{'mV':>7}{'mV':>7}{'pA':>9}" + f"{'%':>9}" * len(heads))
    for decade in dark.decades(result):
        parts = decade.shares
        lines.append(f"  {decade.corner:<21}{decade.step_mv:>7.2f}{decade.unlit_step_mv:>7.2f}"
                     f"{1e3 * decade.log_level_v:>7.2f}{1e12 * decade.dark_a:>9.4f}"
                     + "".join(f"{100.0 * parts[name]:>9.2f}" for name in dark.MECHANISMS)
                     + f"  {dark.MECHANISM_NAMES[decade.largest]}")
    lines += ["",
              "  step: OUT from 10 pA to 100 pA; unlit: OUT from zero photocurrent to 10 pA;",
              "  LOG at 10 pA; dark: the load's forward current at 10 pA less the photocurrent",
              "  and the detector's gain, shared among the load's reverse current, MN3's channel",
              "  leak and the detector's current at zero photocurrent",
              f"  not in the model: {', '.join(dark.UNMODELLED)}"]
    return lines


def write(result, folder):
    data = {
        "sizes":   result.sizes,
        "biases":  result.biases,
        "figures": result.figures,
        "budgets": [{"name": b.name, "corner": b.corner, "value": b.value, "limit": b.limit,
                     "sense": b.sense, "met": b.met} for b in result.budgets],
        "warnings": result.warnings,
        "crossings": result.crossings,
    }
    (folder / "sizing.json").write_text(json.dumps(data, indent=2) + "\n")
    (folder / "sizing.txt").write_text(text(result) + "\n")


def fpn_lines(result):
    """Each corner's FPN terms at 1 nA, in mV referred to COL."""
    corners = [name for name, figures in result.figures.items() if "fpn_terms" in figures]
    if not corners:
        return []
    lines = ["FPN at 1 nA, sigma of one column referred to COL, every corner", ""]
    lines.append(f"  {'term':<28}" + "".join(f"{name:>9}" for name in corners))
    lines.append(f"  {'':<28}" + f"{'mV':>9}" * len(corners))
    first = result.figures[corners[0]]["fpn_terms"]
    for stage, total, heading in (("raw", "fpn_raw_v", "before SCDS, on COL"),
                                  ("corrected", "fpn_corrected_v", "after SCDS")):
        lines.append(f"  {heading}")
        for index, term in enumerate(first):
            if term["stage"] != stage:
                continue
            cells = "".join(f"{1e3 * result.figures[name]['fpn_terms'][index]['sigma_v']:>9.3f}"
                            for name in corners)
            lines.append(f"    {term['name']:<26}{cells}")
        cells = "".join(f"{1e3 * result.figures[name][total]:>9.3f}" for name in corners)
        lines.append(f"    {'all':<26}{cells}")
    cells = "".join(f"{result.figures[name]['fpn_ratio']:>9.3f}" for name in corners)
    lines.append(f"  {'ratio':<28}{cells}")
    lines += ["", "  terms, as at the first corner:"]
    lines += [f"  {term['stage']:<10} {term['name']:<18} {term['text']}" for term in first]
    return lines
