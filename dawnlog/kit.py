# ============================================================================
# kit.py  SKY130 model paths, corners and ngspice runs
# ============================================================================

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import runlog

KIT_NAME = "sky130"
PREFIX   = "sky130_fd_pr__"

# Device kinds that the sizing may pick, with their least drawn length (um)
DEVICE_KINDS = {
    "nfet_01v8":     {"polarity": "n", "lmin": 0.15, "wmin": 0.42},
    "pfet_01v8":     {"polarity": "p", "lmin": 0.15, "wmin": 0.42},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 0.35, "wmin": 0.42},
    "pfet_01v8_hvt": {"polarity": "p", "lmin": 0.15, "wmin": 0.42},
    "cap_mim_m3_1":  {"polarity": "",  "lmin": 2.0,  "wmin": 2.0},
}

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


class KitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typical"
    cap:     str = "typical"

    @property
    def ut(self):
        return thermal_voltage(self.temp)


def read_toml(path, what, error_class, hint=""):
    """A TOML file, or error_class saying it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error_class(f"{what} not found: {path}{hint}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{what} {path} cannot be parsed: {error}") from None


def read_corners(limits_path):
    """Corners of a locked limits file, in file order."""
    path = Path(limits_path)
    data = read_toml(path, "limits file", KitError)
    if data.get("kit") != KIT_NAME:
        raise KitError(f"limits file {path} names kit {data.get('kit')!r}, "
                       f"Dawnlog knows only {KIT_NAME!r}")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(name=entry["name"], process=entry["process"],
                                  vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                  res=entry.get("res", "typical"),
                                  cap=entry.get("cap", "typical")))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"limits file {path} has a corner that cannot be read: "
                           f"{entry!r} ({error})") from None
    if not corners:
        raise KitError(f"limits file {path} lists no corner")
    return corners


def model_corners(corners):
    """One corner for each process and temperature; supply does not change a model."""
    seen = {}
    for corner in corners:
        seen.setdefault((corner.process, corner.temp), corner)
    return list(seen.values())


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk  = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"SKY130 model library not found at {path}")
    return path


def deck_header(corner):
    """Models and temperature; gmin is lowered so that it does not mask leakage."""
    return (f".lib {model_library()} {corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".options nopage gmin=1e-15\n")


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Start-up file of every run, as sign-off loads the kit
START_UP = ("set ngbehavior=hsa", "set num_threads=1")
NO_MODEL_CHECKS = "set ng_nomodcheck"


def start_up(model_checks=False):
    lines = list(START_UP)
    if not model_checks:
        lines.append(NO_MODEL_CHECKS)
    return "\n".join(lines) + "\n"


def launch(deck_text, folder, name="run", model_checks=False):
    """Runs one deck in batch in its own folder; returns its exit status and output.

    The kit's parameter checks stay off, as in sign-off, unless model_checks
    is set; with them on, a bin whose parameters fall out of range stops the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(start_up(model_checks))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    return done.returncode, output


def run_ngspice(deck_text, folder, name="run"):
    """Runs one deck in batch in its own folder; returns its 'name = value' lines."""
    status, output = launch(deck_text, folder, name)
    if status != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M):
        raise KitError(f"ngspice failed on {Path(folder) / (name + '.sp')} (see {name}.out)")
    try:
        runlog.check_text(output, f"{name}.out")
    except runlog.RunLogError as error:
        raise KitError(f"ngspice failed on {Path(folder) / (name + '.sp')}: {error}") from None
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
