# ============================================================================
# topology.py  Devices and nets of the pixel block cells
# ============================================================================

from dataclasses import dataclass

PIXELS_PER_COLUMN = 5
BIAS_COLUMNS      = 40          # columns that one column_bias serves


@dataclass(frozen=True)
class Device:
    name:  str
    kind:  str
    pins:  tuple    # drain gate source body, or top and bottom plate
    role:  str


# ----------------------------------------------------------------------------
# log_pixel
# ----------------------------------------------------------------------------

PIXEL_PORTS = ("VPD", "VDD", "VSS", "PDW", "PDD", "MODE", "MODEB", "RS", "RSB", "VBREF", "REF",
               "COL")

PIXEL_DEVICES = (
    Device("PD",   "pfet_01v8",     ("PDD", "PDW",   "VPD", "PDW"), "photodetector, gate and well tied"),
    Device("MN1",  "nfet_01v8",     ("PDD", "MODE",  "LOG", "VSS"), "signal switch"),
    Device("MN3",  "nfet_01v8",     ("REF", "MODEB", "LOG", "VSS"), "reference switch"),
    Device("MP1",  "pfet_01v8",     ("REF", "VBREF", "VDD", "VDD"), "reference segment"),
    Device("MN2",  "nfet_01v8",     ("LOG", "LOG",   "VSS", "VSS"), "subthreshold load"),
    Device("MP3",  "pfet_01v8_lvt", ("VSS", "LOG",   "SF",  "SF"),  "source follower, well tied to source"),
    Device("MP4",  "pfet_01v8_lvt", ("COL", "RSB",   "SF",  "VDD"), "row select p side"),
    Device("MN4",  "nfet_01v8",     ("COL", "RS",    "SF",  "VSS"), "row select n side"),
    Device("MN5",  "nfet_01v8",     ("RSB", "LOG",   "RSB", "VSS"), "kick compensation on RSB"),
    Device("MN6",  "nfet_01v8",     ("RS",  "LOG",   "RS",  "VSS"), "kick compensation on RS"),
    Device("CLOG", "pfet_01v8",     ("VDD", "LOG",   "VDD", "VDD"), "MOS capacitor on LOG"),
)

# The detector's junctions as drawn: a single finger whose source and drain
# reach 0.29 um beyond the gate, twice the generator's diff_to_contact
DETECTOR         = "PD"
DIFFUSION_EXTENT = 0.29                  # um


def detector_junctions(width):
    """Drain and source area (um2) and perimeter (um) of the single-finger detector."""
    area = width * DIFFUSION_EXTENT
    perimeter = 2.0 * (width + DIFFUSION_EXTENT)
    return {"ad": area, "pd": perimeter, "as": area, "ps": perimeter}


# ----------------------------------------------------------------------------
# scds_column
# ----------------------------------------------------------------------------

COLUMN_PORTS = ("VDD", "VSS", "COL", "IBIAS", "VCLAMP", "CLAMP", "SEL", "OUT")

COLUMN_DEVICES = (
    Device("MLOAD", "pfet_01v8",     ("COL",    "IBIAS",  "VDD",    "VDD"), "column load"),
    Device("MSRC",  "pfet_01v8",     ("BUF",    "IBIAS",  "VDD",    "VDD"), "buffer current source"),
    Device("MBUF",  "pfet_01v8_lvt", ("VSS",    "X",      "BUF",    "BUF"), "column buffer, well tied to source"),
    Device("CH",    "cap_mim_m3_1",  ("X",      "COL"),                     "hold capacitor, top plate on X"),
    Device("MCLN",  "nfet_01v8",     ("X",      "CLAMP",  "VCLAMP", "VSS"), "SW1 n side"),
    Device("MCLP",  "pfet_01v8",     ("X",      "CLAMPB", "VCLAMP", "VDD"), "SW1 p side"),
    Device("MCIN",  "nfet_01v8",     ("CLAMPB", "CLAMP",  "VSS",    "VSS"), "clamp inverter"),
    Device("MCIP",  "pfet_01v8",     ("CLAMPB", "CLAMP",  "VDD",    "VDD"), "clamp inverter"),
    Device("MSLN",  "nfet_01v8",     ("OUT",    "SEL",    "BUF",    "VSS"), "SW2 n side"),
    Device("MSLP",  "pfet_01v8",     ("OUT",    "SELB",   "BUF",    "VDD"), "SW2 p side"),
    Device("MSIN",  "nfet_01v8",     ("SELB",   "SEL",    "VSS",    "VSS"), "select inverter"),
    Device("MSIP",  "pfet_01v8",     ("SELB",   "SEL",    "VDD",    "VDD"), "select inverter"),
)

# ----------------------------------------------------------------------------
# column_bias
# ----------------------------------------------------------------------------

BIAS_PORTS = ("VDD", "VSS", "IBIAS", "IREF")

BIAS_DEVICES = (
    Device("MBIAS", "pfet_01v8",     ("IBIAS",  "IBIAS",  "VDD",    "VDD"), "bias master of MLOAD and MSRC"),
    Device("MREF",  "pfet_01v8",     ("IREF",   "IREF",   "VDD",    "VDD"), "reference master of MP1"),
)

# ----------------------------------------------------------------------------
# pixel_column
# ----------------------------------------------------------------------------

PER_PIXEL_PORTS = ("PDW", "PDD", "MODE", "MODEB", "RS", "RSB")

COLUMN_TOP_PORTS = ("VPD", "VDD", "VSS", "IBIAS", "IREF", "VCLAMP", "CLAMP", "SEL", "OUT", "COL")


def pixel_column_ports():
    ports = list(COLUMN_TOP_PORTS)
    for index in range(PIXELS_PER_COLUMN):
        ports += [f"{name}{index}" for name in PER_PIXEL_PORTS]
    return tuple(ports)


def pixel_connections(index):
    """Nets of pixel INDEX in pixel_column, in PIXEL_PORTS order."""
    shared = {"VPD": "VPD", "VDD": "VDD", "VSS": "VSS", "VBREF": "IREF",
              "REF": "REF", "COL": "COL"}
    return tuple(shared.get(port, f"{port}{index}") for port in PIXEL_PORTS)


BLOCK_DEVICES = PIXEL_DEVICES + COLUMN_DEVICES + BIAS_DEVICES
DEVICES       = {device.name: device for device in BLOCK_DEVICES}
