# ============================================================================
# pixel.py  Sizing and budgets of the logarithmic pixel block
# ============================================================================

from . import topology
from .block import Block, Result, SizingError, fingers, total_width  # noqa: F401
from .budget import worst
from .chain import Chain
from .column import BUFFER_INPUT, Column
from .fpn import Fpn
from .follower import Follower
from .front import Front, detector_geometry  # noqa: F401
from .kick import Kick


class PixelSizer:
    """Sizes the block concern by concern, then checks every budget at every corner."""

    def __init__(self, design, corners, table, mismatch=None):
        self.block = Block(design, corners, table)
        self.block.mismatch = mismatch if mismatch is not None else load_mismatch()
        self.front = Front(self.block)
        self.follower = Follower(self.block, self.front)
        self.column = Column(self.block, self.front, self.follower)
        self.kick = Kick(self.block, self.front, self.follower)
        self.chain = Chain(self.block, self.front, self.follower, self.column)
        self.fpn = Fpn(self.block, self.front, self.follower, self.column)

    @property
    def sizes(self):
        return self.block.sizes

    def size(self):
        self.front.run()
        self.follower.size_follower()
        self.column.size_mirrors()
        self.column.size_masters()
        self.follower.size_select()
        self.column.size_hold()
        # VCLAMP is chosen only once every size is in, so SW1's share is
        # sized at the buffer's input level
        self.fpn.size_buffer(self.block.choices["clamp_voltage"] or BUFFER_INPUT)
        self.kick.run()

    def evaluate(self):
        self.front.evaluate()
        self.follower.evaluate()
        self.kick.evaluate()
        self.column.evaluate()
        self.chain.evaluate()
        self.block.check_fingers()
        self.fpn.evaluate()

    def predict(self, corners):
        """The slope prediction at corners the sizing never saw, with its sizes and biases.

        A second block evaluates the locked and the added corners, so that the
        sizing's own loops never see the added ones."""
        block = self.block
        if not corners:
            return {}
        held = PixelSizer(block.design, list(block.corners.values()) + list(corners), block.table,
                          block.mismatch)
        held.block.sizes = dict(block.sizes)
        held.front.hold(self.front)
        held.column.bias_master = self.column.bias_master
        held.column.clamp_voltage = self.column.clamp_voltage
        held.follower.evaluate()
        held.chain.evaluate()
        for corner in corners:
            for name in held.block.unfitted_fingers(corner.name):
                held.block.notes.append(f"{name} taken as nf times one finger at {corner.name}")
        block.notes += [note for note in held.block.notes if note not in block.notes]
        return {corner.name: held.block.figures[corner.name] for corner in corners}

    def run(self, crossings=()):
        self.size()
        self.evaluate()
        block = self.block
        warnings = [budget.describe() for budget in block.budgets if not budget.met]
        sizes = {device.name: block.sizes[device.name] for device in topology.BLOCK_DEVICES}
        biases = {"ibias_a": self.column.bias_current, "iref_a": self.column.reference_current,
                  "bias_fingers": block.choices["bias_fingers"],
                  "bias_unit_a": self.column.bias_master,
                  "reference_segment_a": self.front.reference_segment,
                  "vclamp_v": self.column.clamp_voltage,
                  "reference_total_a": self.front.reference_total,
                  "largest_load_a": self.front.largest_load}
        return Result(sizes=sizes, budgets=block.budgets, figures=block.figures, biases=biases,
                      warnings=warnings, notes=block.notes, crossings=self.predict(crossings))


def load_mismatch():
    from . import mismatch
    return mismatch.load()


def size(design, corners, table, crossings=(), mismatch=None):
    return PixelSizer(design, corners, table, mismatch).run(crossings)


def worst_budgets(result):
    """The least-margin entry of each budget over its corners."""
    names = dict.fromkeys(budget.name for budget in result.budgets)
    return [worst([b for b in result.budgets if b.name == name]) for name in names]
