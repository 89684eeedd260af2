# ============================================================================
# leakage_probe.py  Leakage paths into LOG of a hot pixel in ngspice
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from dawnlog import kit

PHOTOCURRENT   = 10e-12           # A, the least of the block
COLUMN_CURRENT = 2e-6             # A into COL from the column load
GMIN           = (1e-15, 1e-16)   # S, sign-off's value and a tenth of it
CASES          = ("high", "equal", "bare")
PORT_LEVELS    = {"VPD": "vdd", "VDD": "vdd", "VSS": "0", "MODE": "vdd", "MODEB": "0",
                  "RS": "vdd", "RSB": "0", "VBREF": "vdd"}


class ProbeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def read_cell(path, name="log_pixel"):
    """Ports and device lines of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"netlist not found: {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name]]
    if not heads:
        raise ProbeError(f"{path} holds no subcircuit {name}")
    body = lines[heads[0] + 1:]
    ends = next((index for index, line in enumerate(body) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise ProbeError(f"{path}: subcircuit {name} has no .ends")
    ports = lines[heads[0]].split()[2:]
    return ports, body[:ends]


def device_words(line):
    """Name, drain, gate, source, body, model and parameters of a transistor line."""
    words = line.split()
    if not words[0].upper().startswith("X") or len(words) < 6 or "=" in "".join(words[1:6]):
        return None
    return words


def find_switch(devices, log, ref):
    """The reference switch, its index and the position of its LOG diffusion."""
    found = []
    for index, words in enumerate(devices):
        diffusions = (words[1].lower(), words[3].lower())
        if set(diffusions) == {log.lower(), ref.lower()}:
            found.append((index, 1 if diffusions[0] == log.lower() else 3))
    if len(found) != 1:
        raise ProbeError(f"expected one device between {log} and {ref}, found {len(found)}")
    return found[0]


def polarity(model):
    if "nfet" in model:
        return 1
    if "pfet" in model:
        return -1
    raise ProbeError(f"device model {model} is neither an nfet nor a pfet")


def probe_cell(ports, body, bare):
    """The cell with LOG as a port and a zero-volt source on each terminal on LOG.

    Bare takes the area and perimeter off the reference switch's LOG diffusion."""
    log = next((net for line in body if (words := device_words(line))
                for net in words[1:5] if net.lower() == "log"), None)
    if log is None:
        raise ProbeError("the cell has no net LOG on any transistor")
    if "REF" not in ports:
        raise ProbeError("the cell has no port REF")
    devices = [words for line in body if (words := device_words(line))]
    switch, side = find_switch(devices, log, "REF")
    lines = [f".subckt probe_{'bare' if bare else 'cell'} {' '.join(ports)} {log}"]
    terminals = []
    for index, words in enumerate(devices):
        words = list(words)
        for position in range(1, 5):
            if words[position].lower() == log.lower():
                node = f"{words[0]}_{position}".lower()
                lines.append(f"vl_{node} {node} {log} 0")
                terminals.append((words[0].lower(), position, node))
                words[position] = node
        if bare and index == switch:
            area, perimeter = ("ad", "pd") if side == 1 else ("as", "ps")
            words = [word for word in words if word.split("=")[0].lower() not in (area, perimeter)]
            words += [f"{area}=0", f"{perimeter}=0"]
        lines.append(" ".join(words))
    lines += [line for line in body if not device_words(line)]
    lines.append(".ends")
    return "\n".join(lines) + "\n", devices, switch, side, terminals


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def instance(case, ports):
    nets = []
    for port in ports:
        if port in PORT_LEVELS:
            nets.append(PORT_LEVELS[port])
        elif port in ("PDW", "PDD", "REF", "COL"):
            nets.append(f"{port.lower()}_{case}")
        else:
            raise ProbeError(f"the cell has a port {port} that the probe does not drive")
    cell = "probe_bare" if case == "bare" else "probe_cell"
    return [f"x{case} {' '.join(nets)} log_{case} {cell}",
            f"iph_{case} pdw_{case} pdd_{case} {PHOTOCURRENT:g}",
            f"icol_{case} vdd col_{case} {COLUMN_CURRENT:g}"]


def inner(device, model):
    return f"m.{device}.m{model}".lower()


def deck(path, corner):
    ports, body = read_cell(path)
    cell, devices, switch, side, terminals = probe_cell(ports, body, bare=False)
    bare = probe_cell(ports, body, bare=True)[0]
    lines = ["* leakage probe  Currents into LOG of one pixel in the signal phase",
             kit.deck_header(corner), cell, bare,
             f"vdd vdd 0 {corner.vdd:g}",
             "eref_high ref_high 0 vdd 0 1",
             "eref_bare ref_bare 0 vdd 0 1",
             "eref_equal ref_equal 0 log_equal 0 1"]
    for case in CASES:
        lines += instance(case, ports)
    lines.append(".control")
    switch_name, model = devices[switch][0].lower(), devices[switch][5]
    junction, edge = ("ibd", "igidl") if side == 1 else ("ibs", "igisl")
    for step, gmin in enumerate(GMIN):
        lines += [f"option gmin={gmin:g}", "op"]
        for case in CASES:
            lines.append(f"echo log_{case}_{step} = $&v(log_{case})")
            for device, position, node in terminals:
                lines.append(f"echo i_{case}_{step}_{node} = $&i(v.x{case}.vl_{node})")
        # Components of the reference switch and the LOG-side junctions, as BSIM4 gives them
        for quantity in ("id", junction, edge):
            lines += [f"let q = @{inner('xhigh.' + switch_name, model)}[{quantity}]",
                      f"echo switch_{quantity}_{step} = $&q"]
        for index, words in enumerate(devices):
            for position, name in ((1, "ibd"), (3, "ibs")):
                if words[position].lower() == "log" and index != switch:
                    lines += [f"let q = @{inner('xhigh.' + words[0].lower(), words[5])}[{name}]",
                              f"echo junction_{step}_{words[0].lower()}_{position} = $&q"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", devices, switch, terminals


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(output, names):
    figures = {}
    for line in output.splitlines():
        match = kit.FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ProbeError(f"the probe run printed no {', '.join(missing[:3])}"
                         f"{' and more' if len(missing) > 3 else ''}")
    return figures


def split(figures, devices, switch, terminals, step):
    """Current into LOG by path, in A, at one gmin."""
    def into_log(case, device):
        return sum(figures[f"i_{case}_{step}_{node}"] for name, _, node in terminals
                   if name == device)

    switch_name = devices[switch][0].lower()
    high, equal, bare = (into_log(case, switch_name) for case in CASES)
    signal = rest = 0.0
    for words in devices:
        name = words[0].lower()
        for position in (1, 3):
            key = f"junction_{step}_{name}_{position}"
            if key not in figures:
                continue
            current = polarity(words[5]) * figures[key]
            if "pdd" in (words[1].lower(), words[3].lower()):
                signal += current
            else:
                rest += current
    return {"log_level":          figures[f"log_high_{step}"],
            "switch":             high,
            "switch_ref_at_log":  equal,
            "switch_bare":        bare,
            "channel":            high - equal,
            "junction":           high - bare,
            "signal_junction":    signal,
            "other_junctions":    rest,
            "bsim_channel":       figures[f"switch_id_{step}"],
            "bsim_junction":      polarity(devices[switch][5]) * next(
                figures[key] for key in (f"switch_ibd_{step}", f"switch_ibs_{step}") if key in figures),
            "bsim_edge":          next(figures[key] for key in (f"switch_igidl_{step}", f"switch_igisl_{step}")
                                       if key in figures)}


def probe(path, corner, folder):
    text, devices, switch, terminals = deck(path, corner)
    status, output = kit.launch(text, folder, "probe")
    if status != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M):
        raise ProbeError(f"ngspice failed on {Path(folder) / 'probe.sp'} (see probe.out)")
    names = [f"i_{case}_{step}_{node}" for step in range(len(GMIN)) for case in CASES
             for _, _, node in terminals]
    figures = read_figures(output, names)
    return [split(figures, devices, switch, terminals, step) for step in range(len(GMIN))]


ROWS = (
    ("log_level",         "LOG level, REF at VDD",                      1e3,  "mV"),
    ("switch",            "switch into LOG, REF at VDD",                1e12, "pA"),
    ("switch_ref_at_log", "switch into LOG, REF at LOG",                1e12, "pA"),
    ("switch_bare",       "switch into LOG, LOG diffusion bare",        1e12, "pA"),
    ("channel",           "channel (REF at VDD less REF at LOG)",       1e12, "pA"),
    ("junction",          "LOG diffusion (REF at VDD less bare)",       1e12, "pA"),
    ("bsim_channel",      "BSIM4 channel current",                      1e12, "pA"),
    ("bsim_junction",     "BSIM4 junction of the LOG diffusion",        1e12, "pA"),
    ("bsim_edge",         "BSIM4 gate-induced leakage on LOG side",     1e12, "pA"),
    ("signal_junction",   "BSIM4 junction of MN1 on LOG",               1e12, "pA"),
    ("other_junctions",   "BSIM4 junctions of the rest on LOG",         1e12, "pA"),
)


def table(results):
    lines = [f"  {'path':<44}" + "".join(f"{f'gmin {gmin:g}':>16}" for gmin in GMIN)]
    for key, text, scale, unit in ROWS:
        lines.append(f"  {text:<44}" + "".join(f"{result[key] * scale:>13.4g} {unit}"
                                                for result in results))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Leakage paths into LOG at one corner, from the project's root",
        epilog="example: PYTHONPATH=$PWD .venv/bin/python tests/leakage_probe.py "
               "build/signoff/logpixel/netlists/log_pixel.spice")
    parser.add_argument("netlist", type=Path, help="extracted or schematic log_pixel")
    parser.add_argument("--limits", type=Path, default=Path("signoff/logpixel.limits.toml"))
    parser.add_argument("--corner", default="ff_hot", help="a corner of the limits file")
    parser.add_argument("--folder", type=Path, default=Path("build/leakage_probe"))
    arguments = parser.parse_args(argv)
    try:
        corner = next(corner for corner in kit.read_corners(arguments.limits)
                      if corner.name == arguments.corner)
        results = probe(arguments.netlist, corner, arguments.folder / corner.name)
    except (ProbeError, kit.KitError, StopIteration) as error:
        print(f"leakage probe: {str(error) or 'no corner ' + arguments.corner}", file=sys.stderr)
        return 1
    print(f"{arguments.netlist} at {corner.name}, {PHOTOCURRENT * 1e12:g} pA, signal phase")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
