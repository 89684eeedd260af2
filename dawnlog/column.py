# ============================================================================
# column.py  SCDS column cell: mirrors, hold capacitor, clamp and buffer
# ============================================================================

import math

from . import ekv
from .block import (JUNCTION_CAP, OVERLAP_CAP, OXIDE_CAP, SizingError, fingers, mim_capacitance,
                    mim_side, total_width)
from .front import REFERENCE_DRAIN, SEGMENTS
from .models import ModelError
from .topology import BIAS_COLUMNS

STRONG_OVERDRIVE = 0.1          # V a switch side needs to conduct
BUFFER_INPUT     = 0.3          # V on X for the buffer's operating point
SWITCH_DRAIN     = 0.05         # V across a conducting switch
SWITCH_PROBE     = 0.01         # V across a switch for its on-conductance
WIRE_CAP_X       = 2.0e-15      # F, routing on X
REFERENCE_DUTY   = 2.0 / 3.0    # MODE low in reference and output phases
MIRRORS          = {"MLOAD": "MBIAS", "MSRC": "MBIAS", "MP1": "MREF"}


class Column:
    """Column load, hold capacitor, clamp switch, buffer and output switch."""

    def __init__(self, block, front, follower):
        self.block = block
        self.front = front
        self.follower = follower

    # Sizing -------------------------------------------------------------------

    def size_mirrors(self):
        block = self.block
        column = block.choices["column_current"]
        buffer = block.choices["buffer_current"]
        master = min(column, buffer) / block.targets["bias_ratio_min"]
        unit = {"w": block.choices["mirror_width"], "l": block.choices["mirror_length"], "nf": 1}
        block.place("MLOAD", dict(unit, nf=max(1, round(column / master))))
        block.place("MSRC", dict(unit, nf=max(1, round(buffer / master))))
        self.bias_master = master

        length = block.choices["buffer_length"]
        width = max(4.0, block.targets["buffer_area_min"] / length)
        block.place("MBUF", dict(fingers(width), l=length))

        for device in ("MCLN", "MCIN", "MSLN", "MSIN"):
            block.place(device, {"w": 0.42, "l": 0.15, "nf": 1})
        for device in ("MCLP", "MCIP", "MSLP", "MSIP"):
            block.place(device, {"w": 0.84, "l": 0.15, "nf": 1})

    def size_masters(self):
        """Masters of column_bias, each of bias_fingers units of the device it mirrors.

        One cell feeds every column, so its masters carry bias_fingers times
        the current of one unit and set the same gate voltages."""
        block = self.block
        count = block.choices["bias_fingers"]
        unit = {"w": block.choices["mirror_width"], "l": block.choices["mirror_length"], "nf": 1}
        block.place("MBIAS", dict(unit, nf=count))
        segment = block.sizes["MP1"]
        block.place("MREF", dict(segment, nf=segment["nf"] * count))
        self.bias_current = count * self.bias_master
        self.reference_current = count * self.front.reference_segment

    def size_hold(self):
        block = self.block
        cx = max(self.x_capacitance(name) for name in block.corners)
        needed = block.targets["hold_ratio_min"] * cx * 1.25
        side = mim_side(needed)
        block.place("CH", {"w": side, "l": side, "nf": 1})

    # Operating points -----------------------------------------------------------

    def buffer_vsg(self, corner, output=None):
        """MBUF in its own well, drain at VSS, at the buffer current."""
        block = self.block
        current = block.choices["buffer_current"]
        if output is None:
            vsg = block.gate_voltage("MBUF", corner, current, 0.9)
            output = BUFFER_INPUT + vsg
        return block.gate_voltage("MBUF", corner, current, output)

    def buffer_output(self, corner, x):
        output = x + self.buffer_vsg(corner)
        for _ in range(3):
            output = x + self.buffer_vsg(corner, output)
        return output

    def buffer_gain(self, corner):
        """Well tied to the source, so only the two output conductances load gm."""
        block = self.block
        current = block.choices["buffer_current"]
        vsg = self.buffer_vsg(corner)
        source = BUFFER_INPUT + vsg
        device = block.model("MBUF", corner)
        gm = device.transconductance(vsg, source)
        conductance = device.output_conductance(vsg, source)
        supply = block.corners[corner].vdd
        mirror = block.model("MSRC", corner)
        mirror_vsg = mirror.gate_voltage(current, supply - source)
        conductance += mirror.output_conductance(mirror_vsg, supply - source)
        return gm / (gm + conductance)

    def x_capacitance(self, corner):
        """Cx: bootstrapped buffer gate, its drain overlap, SW1 junctions and wiring."""
        block = self.block
        size = block.sizes["MBUF"]
        gate = OXIDE_CAP["p"] * total_width(size) * size["l"] * 2.0 / 3.0
        bootstrapped = gate * (1.0 - self.buffer_gain(corner))
        overlap = OVERLAP_CAP["p"] * total_width(size)
        switch = 0.0
        for device in ("MCLN", "MCLP"):
            side = "n" if device.endswith("N") else "p"
            width = total_width(block.sizes[device])
            switch += JUNCTION_CAP * width + OVERLAP_CAP[side] * width
        return bootstrapped + overlap + switch + WIRE_CAP_X

    def hold_gain(self, corner):
        hold = mim_capacitance(self.block.sizes["CH"])
        return hold / (hold + self.x_capacitance(corner))

    def output(self, corner, clamp, level):
        """OUT at the end of the output phase of a read whose COL was at level."""
        reference = self.block.figures[corner]["column_reference_v"]
        return self.buffer_output(corner, clamp + self.hold_gain(corner) * (reference - level))

    def outputs(self, corner, clamp):
        """OUT at the end of each decade's output phase."""
        return [self.output(corner, clamp, level)
                for level in self.block.figures[corner]["column_levels_v"]]

    def mirrors(self, corner):
        """Each mirror's current over its master's current.

        The master is a diode at its bench current, and the mirror's drain sits
        REFERENCE_DRAIN below VDD."""
        block = self.block
        masters = {"MBIAS": self.bias_current, "MREF": self.reference_current}
        gates = {master: block.gate_voltage(master, corner, current)
                 for master, current in masters.items()}
        return {mirror: block.current(mirror, corner, gates[master], REFERENCE_DRAIN)
                / masters[master] for mirror, master in MIRRORS.items()}

    def switch_conductance(self, n_device, p_device, corner, level):
        """On-conductance of a transmission gate passing a level.

        A side whose body bias leaves the fitted range is counted as off."""
        block = self.block
        supply = block.corners[corner].vdd
        probe = SWITCH_PROBE
        conductance = 0.0
        for device, vgs, vsb in ((n_device, supply - level, level), (p_device, level, supply - level)):
            try:
                conductance += block.model(device, corner).current(vgs, probe, vsb) / probe
            except ModelError as error:
                if "source-body" not in str(error):
                    raise SizingError(f"{device}: {error}") from None
        return conductance

    # Clamp window ---------------------------------------------------------------

    def clamp_window(self, name):
        block = self.block
        corner = block.corners[name]
        figures = block.figures[name]
        span = self.hold_gain(name) * (figures["column_reference_v"] - figures["column_levels_v"][0])
        source_level = block.inversion_level("MSRC", name, block.choices["buffer_current"],
                                             REFERENCE_DRAIN)
        saturation = ekv.saturation_voltage(source_level, corner.ut)
        high = corner.vdd - saturation - self.buffer_vsg(name) - span
        figures["x_span_v"] = span
        return 0.0, high

    def choose_clamp(self):
        block = self.block
        windows = {name: self.clamp_window(name) for name in block.corners}
        low = max(window[0] for window in windows.values())
        high = min(window[1] for window in windows.values())
        chosen = block.choices["clamp_voltage"] or max(low, 0.5 * (low + high))
        self.clamp_voltage = chosen
        for name, (lower, upper) in windows.items():
            block.figures[name]["clamp_window_v"] = [lower, upper]
            margin = min(chosen - lower, upper - chosen)
            block.add("clamp_window", name, margin, block.targets["clamp_margin"], "min", "V",
                      f"VCLAMP {chosen:.3f} V inside the SW1 and buffer window")
            self.check_switch_passes(name, chosen)

    def check_switch_passes(self, name, voltage):
        """One side of SW1 conducts at VCLAMP, each with its body effect."""
        block = self.block
        corner = block.corners[name]
        n_threshold = block.model("MCLN", name).parameters(SWITCH_DRAIN, voltage)[2]
        p_threshold = block.model("MCLP", name).parameters(SWITCH_DRAIN, corner.vdd - voltage)[2]
        overdrive = max(corner.vdd - voltage - n_threshold, voltage - p_threshold)
        block.figures[name]["clamp_overdrive_v"] = overdrive
        block.add("clamp_switch", name, overdrive, STRONG_OVERDRIVE, "min", "V",
                  "SW1 overdrive at VCLAMP")

    # Settling ---------------------------------------------------------------------

    def settle_time(self, step, tau, slew=None):
        """Time to within the settled band after a step, slewing first where given."""
        band = self.block.targets["settle_error"]
        step = abs(step)
        if step <= band:
            return 0.0
        linear = step
        time = 0.0
        if slew is not None:
            linear = min(step, slew[1])
            time = (step - linear) / slew[0]
        return time + (tau * math.log(linear / band) if linear > band else 0.0)

    def settling(self, name):
        """Slowest phase of the readout bench's row order: COL in the signal phase,
        LOG towards the reference level, and OUT in the output phase."""
        block = self.block
        figures = block.figures[name]
        targets = block.targets
        follower = self.follower
        low = targets["photocurrent_min"]

        times = {}
        reference = figures["column_reference_v"]
        for step, level in enumerate(figures["column_levels_v"]):
            log = self.front.log_level(name, low * 10 ** step)
            vsg = follower.vsg(name, log)
            gm = block.model("MP3", name).transconductance(vsg, log + vsg)
            resistance = 1.0 / gm + 1.0 / self.switch_conductance("MN4", "MP4", name, level)
            times[f"signal {step}"] = self.settle_time(reference - level,
                                                       targets["column_load_cap"] * resistance)

            capacitance = self.front.log_capacitance(name, low * 10 ** step)
            log_reference = self.front.log_reference(name)
            slope = self.front.load_slope(name, low * 10 ** step)
            tau = capacitance * slope * block.corners[name].ut / self.front.reference_total
            rate = self.front.reference_total / capacitance
            times[f"reference {step}"] = self.settle_time(
                log_reference - log, tau, (rate, slope * block.corners[name].ut))

        outputs = figures["output_levels_v"]
        buffer_current = block.choices["buffer_current"]
        vsg = self.buffer_vsg(name)
        gm = block.model("MBUF", name).transconductance(vsg, BUFFER_INPUT + vsg)
        previous = outputs[-1]
        for step, level in enumerate(outputs):
            resistance = 1.0 / gm + 1.0 / self.switch_conductance("MSLN", "MSLP", name, level)
            tau = targets["output_load_cap"] * resistance
            slew = (buffer_current / targets["output_load_cap"], buffer_current / gm)
            times[f"output {step}"] = self.settle_time(level - previous, tau,
                                                       slew if level > previous else None)
            previous = level
        worst = max(times, key=times.get)
        figures["settle_s"] = times[worst]
        figures["settle_phase"] = worst
        return times[worst]

    # Budgets ---------------------------------------------------------------------

    def evaluate(self):
        block = self.block
        self.choose_clamp()
        for name in block.corners:
            figures = block.figures[name]
            cx = self.x_capacitance(name)
            figures["x_capacitance_f"] = cx
            figures["hold_gain"] = self.hold_gain(name)
            figures["buffer_gain"] = self.buffer_gain(name)
            block.add("hold_ratio", name, mim_capacitance(block.sizes["CH"]) / cx,
                      block.targets["hold_ratio_min"], "min", "", "CH over Cx")

            outputs = self.outputs(name, self.clamp_voltage)
            figures["output_levels_v"] = outputs
            figures["output_swing_v"] = outputs[0] - outputs[-1]
            block.add("chain_swing", name, figures["output_swing_v"],
                      block.targets["chain_swing_min"], "min", "V",
                      "readout chain swing, 10 pA to 100 nA")

            # One column_bias serves BIAS_COLUMNS columns
            ratios = self.mirrors(name)
            figures["mirror_ratios"] = ratios
            shared = (self.bias_current + self.reference_current) / BIAS_COLUMNS
            mirrored = ((ratios["MLOAD"] + ratios["MSRC"]) * self.bias_current
                        + REFERENCE_DUTY * SEGMENTS * ratios["MP1"] * self.reference_current)
            current = mirrored + shared
            figures["column_current_a"] = current
            block.add("column_current", name, current, block.targets["column_current_max"],
                      "max", "A", "average supply current of a column and its share of "
                      "column_bias at 1.8 V")

            block.add("settling", name, self.settling(name), block.targets["settle_time"],
                      "max", "s", "slowest phase of the second read, to 1 mV")
