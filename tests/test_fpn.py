# ============================================================================
# test_fpn.py  FPN prediction terms, its budget and the buffer growth
# ============================================================================

import math
import tomllib

import pytest

from dawnlog import design, fpn, mismatch, pixel
from dawnlog.block import SizingError, total_width

from conftest import budget, write_design

RATIO_CORNERS = ("tt", "ss_cold", "ff_hot")
RAW_TERMS     = {"follower", "load", "detector", "column load", "select gate"}
CORRECTED_TERMS = {"detector", "load", "follower", "column load", "select gate", "segments",
                   "reference master", "buffer source", "buffer", "injection", "gain"}


def fixed(device, size):
    return (f"\n[device.{device}]\nw  = {size['w']:.6f}\nl  = {size['l']:g}\n"
            f"nf = {size.get('nf', 1)}\n")


def term(result, corner, stage, name):
    for entry in result.figures[corner]["fpn_terms"]:
        if entry["stage"] == stage and entry["name"] == name:
            return entry["sigma_v"]
    raise KeyError(f"no {stage} term {name} at {corner}")


@pytest.fixture(scope="module")
def sizer(tmp_path_factory, table, corners):
    folder = tmp_path_factory.mktemp("committed")
    sizer = pixel.PixelSizer(design.load(write_design(folder)), corners, table)
    sizer.result = sizer.run()
    return sizer


@pytest.fixture(scope="module")
def committed(sizer):
    return sizer.result


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def test_root_sum_of_squares():
    terms = [fpn.Term("a", fpn.RAW, 3e-3, ""), fpn.Term("b", fpn.RAW, 4e-3, "")]
    assert fpn.combined(terms) == pytest.approx(5e-3)


def test_every_term_printed_at_every_corner(committed):
    for corner in committed.figures:
        entries = committed.figures[corner]["fpn_terms"]
        assert {e["name"] for e in entries if e["stage"] == fpn.RAW} == RAW_TERMS
        assert {e["name"] for e in entries if e["stage"] == fpn.CORRECTED} == CORRECTED_TERMS


def test_ratio_is_corrected_over_raw(committed):
    for corner in RATIO_CORNERS:
        figures = committed.figures[corner]
        raw = math.sqrt(sum(e["sigma_v"] ** 2 for e in figures["fpn_terms"]
                            if e["stage"] == fpn.RAW))
        corrected = math.sqrt(sum(e["sigma_v"] ** 2 for e in figures["fpn_terms"]
                                  if e["stage"] == fpn.CORRECTED))
        assert figures["fpn_raw_v"] == pytest.approx(raw)
        assert figures["fpn_ratio"] == pytest.approx(corrected / raw)


def law_sigma(entry, width, length):
    return (entry["coefficient"] / math.sqrt(width * length) * (1 + entry["length_term"] / length)
            * (1 + entry["width_term"] / width) * (1 + entry["area_term"] / (width * length)))


def test_buffer_term_by_hand(sizer, committed):
    """MBUF's term is the table's law, greatest over levels and corners, over the hold gain."""
    data = tomllib.loads(mismatch.TABLE.read_text())
    size = committed.sizes["MBUF"]
    width = total_width(size)
    sigma = max(law_sigma(entry, width, size["l"]) for entry in data["law"]
                if entry["kind"] == "pfet_01v8_lvt")
    for corner in RATIO_CORNERS:
        gain = sizer.column.hold_gain(corner)
        assert 0.9 < gain < 1.0
        assert term(committed, corner, fpn.CORRECTED, "buffer") == pytest.approx(sigma / gain,
                                                                                  rel=1e-3)


@pytest.mark.parametrize("in_column", [True, False])
def test_reference_master_divided_or_dropped(sizer, committed, monkeypatch, in_column):
    """Segments divide by the square root of five; a column master does not divide, a
    shared one drops out."""
    monkeypatch.setattr(fpn, "column_cell_device",
                        lambda name: in_column if name in ("MREF", "MBIAS") else True)
    monkeypatch.setitem(sizer.block.sizes, "MREF", dict(committed.sizes["MP1"]))
    segments, master = sizer.fpn.reference_spread("tt")
    if in_column:
        assert master / segments == pytest.approx(math.sqrt(5.0), rel=1e-9)
    else:
        assert master == 0.0


def test_geometry_outside_the_table_fails(sizer, committed, monkeypatch):
    monkeypatch.setitem(sizer.block.sizes, "MBUF", dict(committed.sizes["MBUF"], l=100.0))
    with pytest.raises(SizingError, match="MBUF"):
        sizer.fpn.threshold_sigma("MBUF")


# ----------------------------------------------------------------------------
# Budget at its target
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, met", [(1.001, True), (0.999, False)])
def test_ratio_target_edge(committed, sized, scale, met):
    worst = max(committed.figures[c]["fpn_ratio"] for c in RATIO_CORNERS)
    result = sized(fixed("MBUF", committed.sizes["MBUF"]),
                   overrides={"fpn_ratio_max": worst * scale})
    entries = [budget(result, "fpn_ratio", corner) for corner in RATIO_CORNERS]
    assert max(e.value for e in entries) == pytest.approx(worst, rel=1e-9)
    assert all(e.met for e in entries) is met
    assert any(w.startswith("fpn_ratio broken") for w in result.warnings) is not met


# ----------------------------------------------------------------------------
# Buffer growth
# ----------------------------------------------------------------------------

class StubBlock:
    def __init__(self, target, fingers=1):
        self.sizes = {"MBUF": {"w": 4.0, "l": 2.5, "nf": fingers}}
        self.targets = {"fpn_ratio_max": target}

    def fixed(self, device):
        return False


class StubColumn:
    def __init__(self):
        self.holds = 0

    def size_hold(self):
        self.holds += 1


def stub_fpn(target, ratios):
    """A prediction whose ss_cold and ff_hot ratios follow MBUF's finger count."""
    block = StubBlock(target)
    column = StubColumn()
    prediction = fpn.Fpn(block, None, None, column)
    prediction.figures = lambda corner, clamp=None: {
        "fpn_ratio": ratios[corner] / math.sqrt(block.sizes["MBUF"]["nf"])}
    return prediction, block, column


@pytest.mark.parametrize("ratios", [{"ss_cold": 0.30, "ff_hot": 0.25},
                                    {"ss_cold": 0.25, "ff_hot": 0.30}])
def test_worst_ratio_either_corner(ratios):
    prediction, _, _ = stub_fpn(0.2, ratios)
    assert prediction.worst_ratio(0.5) == pytest.approx(0.30)


def test_buffer_grows_to_target():
    prediction, block, column = stub_fpn(0.2, {"ss_cold": 0.30, "ff_hot": 0.25})
    prediction.size_buffer(0.5)
    assert block.sizes["MBUF"]["nf"] == 3
    assert column.holds == 2


def test_buffer_growth_stops_at_its_most_fingers():
    prediction, block, _ = stub_fpn(0.05, {"ss_cold": 0.30, "ff_hot": 0.25})
    prediction.size_buffer(0.5)
    assert block.sizes["MBUF"]["nf"] == fpn.BUFFER_GROWTH
    assert prediction.worst_ratio(0.5) > 0.05


def test_size_outside_the_mismatch_table_breaks_the_ratio(committed, sized):
    """A fixed size with no mismatch fit still builds, with the ratio broken."""
    size = dict(committed.sizes["MBUF"], nf=12)
    result = sized(fixed("MBUF", size))
    entries = [budget(result, "fpn_ratio", corner) for corner in RATIO_CORNERS]
    assert not any(entry.met for entry in entries)
    assert any(note.startswith("no FPN prediction at ff_hot: MBUF") for note in result.notes)
    assert "fpn_terms" not in result.figures["ff_hot"]
