# ============================================================================
# fpn.py  Fixed-pattern noise before and after SCDS, term by term
# ============================================================================

import math
from dataclasses import dataclass

from . import topology
from .block import OXIDE_CAP, SizingError, gate_area, mim_capacitance, total_width
from .column import BUFFER_INPUT
from .front import REFERENCE_DRAIN, SEGMENTS
from .mismatch import MismatchError

PHOTOCURRENT  = 1e-9            # A, the fpn testbench's photocurrent
LEVEL_SHIFT   = 5e-3            # V of threshold shift for the select gate's sensitivity
CURRENT_STEP  = 1.05            # current ratio for a local 1 / (gm/I)
BUFFER_GROWTH = 8               # most fingers the column buffer grows to
RATIO_CORNERS = ("tt", "ss_cold", "ff_hot")

RAW       = "raw"
CORRECTED = "corrected"


@dataclass(frozen=True)
class Term:
    name:   str
    stage:  str          # "raw" on COL in the signal phase, "corrected" referred to COL
    sigma:  float        # V, one column, referred to COL
    text:   str


def combined(terms):
    """Root sum of squares of independent terms."""
    return math.sqrt(sum(term.sigma ** 2 for term in terms))


def column_cell_device(name):
    return any(device.name == name for device in topology.COLUMN_DEVICES)


class Fpn:
    """Column-to-column sigma on COL and after SCDS at the bench's photocurrent.

    Every mismatch is a threshold shift, so a device's gate voltage at a fixed
    current moves by its shift in every region. A shift common to the signal
    and the reference read cancels up to the difference of the chain's
    transfer at the two levels."""

    def __init__(self, block, front, follower, column):
        self.block = block
        self.front = front
        self.follower = follower
        self.column = column

    # Device figures --------------------------------------------------------------

    def threshold_sigma(self, device):
        size = self.block.sizes[device]
        kind = topology.DEVICES[device].kind
        try:
            return self.block.mismatch.threshold_sigma(kind, total_width(size), size["l"],
                                                       size.get("nf", 1))
        except (KeyError, ValueError, MismatchError) as error:
            raise SizingError(f"{device}: {error}") from None

    def step(self, device, corner, current, vds=None):
        """dVGS / d ln I at a current, the inverse of gm/I; vds None is a diode."""
        block = self.block
        high = block.gate_voltage(device, corner, current * CURRENT_STEP, vds)
        low = block.gate_voltage(device, corner, current / CURRENT_STEP, vds)
        return (high - low) / (2.0 * math.log(CURRENT_STEP))

    def log_step(self, corner, current):
        return self.step("MN2", corner, current)

    def select_sensitivity(self, corner, log):
        """dCOL / dVT of MP4 and of MN4 at one LOG level.

        The shift is one-sided, since a lower threshold would take MP4's gate
        drive past the swept range at 1.98 V."""
        follower = self.follower
        source = follower.source(corner, log)
        slopes = []
        for side in ("p", "n"):
            drops = [follower.drop(corner, source, shifts={side: shift})
                     for shift in (0.0, LEVEL_SHIFT)]
            if None in drops:
                raise SizingError(f"the select gate cannot carry the column current at {corner}")
            slopes.append((drops[1] - drops[0]) / LEVEL_SHIFT)
        return slopes

    # Terms -----------------------------------------------------------------------

    def levels(self, corner):
        front = self.front
        follower = self.follower
        signal = front.log_level(corner, PHOTOCURRENT)
        reference = front.log_reference(corner)
        return {
            "log_signal":      signal,
            "log_reference":   reference,
            "column_signal":   follower.column(corner, signal),
            "column_reference": follower.column(corner, reference),
            "transfer_signal": follower.transfer(corner, signal),
            "transfer_reference": follower.transfer(corner, reference),
        }

    def detector_spread(self, corner):
        """Relative spread of the load current from the detector's threshold.

        Only the channel's share of the load moves with the threshold, at the
        detector's own slope factor."""
        block = self.block
        detector = self.front.detectors[corner]
        load = detector.load(PHOTOCURRENT)
        channel = detector.channel(detector.drop(PHOTOCURRENT))
        vdd = block.corners[corner].vdd
        log = self.front.log_level(corner, PHOTOCURRENT)
        slope = block.model("PD", corner).parameters(vdd - log, 0.0)[1]
        share = channel / load
        return share / (slope * block.corners[corner].ut) * self.threshold_sigma("PD"), share

    def column_current_spread(self, corner, column_level):
        """Relative spread of the column load's current, its own master included
        where the master sits in the column cell."""
        block = self.block
        current = block.choices["column_current"]
        vdd = block.corners[corner].vdd
        step = self.step("MLOAD", corner, current, vdd - column_level)
        variance = self.threshold_sigma("MLOAD") ** 2
        if column_cell_device("MBIAS"):
            variance += self.threshold_sigma("MBIAS") ** 2
        return math.sqrt(variance) / step

    def buffer_current_spread(self, corner):
        block = self.block
        current = block.choices["buffer_current"]
        step = self.step("MSRC", corner, current, REFERENCE_DRAIN)
        variance = self.threshold_sigma("MSRC") ** 2
        if column_cell_device("MBIAS"):
            variance += self.threshold_sigma("MBIAS") ** 2
        return math.sqrt(variance) / step

    def reference_spread(self, corner):
        """Relative spread of the five segments' sum, and of the master's share."""
        block = self.block
        step = self.step("MP1", corner, self.front.reference_segment, REFERENCE_DRAIN)
        segments = self.threshold_sigma("MP1") / math.sqrt(SEGMENTS) / step
        master = self.threshold_sigma("MREF") / step if column_cell_device("MREF") else 0.0
        return segments, master

    def injection_spread(self, corner, clamp):
        """X's spread from SW1's channel charge, half of it to X, on the conducting sides."""
        block = self.block
        vdd = block.corners[corner].vdd
        hold = mim_capacitance(block.sizes["CH"]) + self.column.x_capacitance(corner)
        variance = 0.0
        for device, side, overdrive in (
                ("MCLN", "n", vdd - clamp - block.model("MCLN", corner).parameters(0.05, clamp)[2]),
                ("MCLP", "p", clamp - block.model("MCLP", corner).parameters(0.05, vdd - clamp)[2])):
            if overdrive > 0.0:
                charge = 0.5 * OXIDE_CAP[side] * gate_area(block.sizes[device])
                variance += (charge * self.threshold_sigma(device)) ** 2
        return math.sqrt(variance) / hold

    def terms(self, corner, clamp=None):
        block = self.block
        column = self.column
        clamp = column.clamp_voltage if clamp is None else clamp
        level = self.levels(corner)
        sig_transfer = level["transfer_signal"]
        ref_transfer = level["transfer_reference"]
        transfer_residue = abs(ref_transfer - sig_transfer)

        load_current = self.front.load_current(corner, PHOTOCURRENT)
        signal_step = self.log_step(corner, load_current)
        reference_step = self.log_step(corner, self.front.reference_total)
        detector, share = self.detector_spread(corner)
        follower_step = self.step("MP3", corner, block.choices["column_current"],
                                  level["column_signal"])
        drops = {key: self.follower.drop(corner, self.follower.source(corner, level[f"log_{key}"]))
                 for key in ("signal", "reference")}
        column_spread = self.column_current_spread(corner, level["column_signal"])
        select_signal = self.select_sensitivity(corner, level["log_signal"])
        select_reference = self.select_sensitivity(corner, level["log_reference"])
        select_sigmas = (self.threshold_sigma("MP4"), self.threshold_sigma("MN4"))

        gain = column.hold_gain(corner)
        segments, master = self.reference_spread(corner)
        buffer_step = self.step("MBUF", corner, block.choices["buffer_current"],
                                BUFFER_INPUT + column.buffer_vsg(corner))
        difference = level["column_reference"] - level["column_signal"]
        hold_spread = self.block.mismatch.capacitor_sigma(block.sizes["CH"]["w"], block.sizes["CH"]["l"])

        terms = [
            Term("follower", RAW, self.threshold_sigma("MP3") * sig_transfer, "MP3 threshold"),
            Term("load", RAW, self.threshold_sigma("MN2") * sig_transfer, "MN2 threshold"),
            Term("detector", RAW, detector * signal_step * sig_transfer,
                 f"PD threshold on the channel's {100 * share:.1f} % of the load"),
            Term("column load", RAW, column_spread * (follower_step + drops["signal"]),
                 "MLOAD current into MP3 and the select gate"),
            Term("select gate", RAW, math.hypot(*(s * d for s, d in zip(select_signal, select_sigmas))),
                 "MP4 and MN4 thresholds on the select drop"),

            Term("detector", CORRECTED, detector * signal_step * sig_transfer,
                 "signal read only"),
            Term("load", CORRECTED, self.threshold_sigma("MN2") * transfer_residue,
                 "chain transfer between the two levels"),
            Term("follower", CORRECTED, self.threshold_sigma("MP3") * transfer_residue,
                 "chain transfer between the two levels"),
            Term("column load", CORRECTED, column_spread * abs(drops["reference"] - drops["signal"]),
                 "select drop between the two levels"),
            Term("select gate", CORRECTED,
                 math.hypot(*((r - s) * d for r, s, d in zip(select_reference, select_signal,
                                                             select_sigmas))),
                 "select drop sensitivity between the two levels"),
            Term("segments", CORRECTED, segments * reference_step * ref_transfer,
                 f"five MP1 segments, divided by the square root of {SEGMENTS}"),
            Term("reference master", CORRECTED, master * reference_step * ref_transfer,
                 "XMREF in the column" if column_cell_device("MREF")
                 else "XMREF shared by every column"),
            Term("buffer source", CORRECTED,
                 self.buffer_current_spread(corner) * buffer_step / gain,
                 "MSRC with XMBIAS" if column_cell_device("MBIAS")
                 else "MSRC, XMBIAS shared by every column"),
            Term("buffer", CORRECTED, self.threshold_sigma("MBUF") / gain, "MBUF threshold"),
            Term("injection", CORRECTED, self.injection_spread(corner, clamp) / gain,
                 "SW1 channel charge on CH"),
            Term("gain", CORRECTED, (1.0 - gain) * hold_spread * abs(difference),
                 "CH area spread on CH / (CH + Cx)"),
        ]
        return terms

    def figures(self, corner, clamp=None):
        terms = self.terms(corner, clamp)
        raw = combined([term for term in terms if term.stage == RAW])
        corrected = combined([term for term in terms if term.stage == CORRECTED])
        return {"fpn_raw_v": raw, "fpn_corrected_v": corrected, "fpn_ratio": corrected / raw,
                "fpn_terms": [{"name": term.name, "stage": term.stage, "sigma_v": term.sigma,
                               "text": term.text} for term in terms]}

    # Sizing ----------------------------------------------------------------------

    def worst_ratio(self, clamp):
        return max(self.figures(name, clamp)["fpn_ratio"] for name in RATIO_CORNERS[1:])

    def size_buffer(self, clamp):
        """MBUF grows by fingers until the ratio meets its target at ss_cold and ff_hot,
        CH following so that CH over Cx stays at its target."""
        block = self.block
        if block.fixed("MBUF"):
            return
        target = block.targets["fpn_ratio_max"]
        size = dict(block.sizes["MBUF"])
        try:
            while self.worst_ratio(clamp) > target and size["nf"] < BUFFER_GROWTH:
                size = dict(size, nf=size["nf"] + 1)
                block.sizes["MBUF"] = size
                self.column.size_hold()
        except SizingError:
            # evaluate() reports the geometry that has no mismatch fit
            return

    # Budgets ---------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        for name in block.corners:
            try:
                figures = self.figures(name)
            except SizingError as error:
                # A size fixed outside the mismatch table still builds, with
                # the ratio broken, so a planted fault is judged by sign-off
                figures = {"fpn_ratio": math.inf}
                note = f"no FPN prediction at {name}: {error}"
                if note not in block.notes:
                    block.notes.append(note)
            else:
                block.figures[name].update(figures)
            if name in RATIO_CORNERS:
                block.add("fpn_ratio", name, figures["fpn_ratio"], block.targets["fpn_ratio_max"],
                          "max", "", "corrected over raw FPN sigma at 1 nA")
