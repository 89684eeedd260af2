# ============================================================================
# test_leakage_probe.py  Leakage probe on built cells and bad inputs
# ============================================================================

import pytest

from dawnlog import kit, netlist

import leakage_probe
from leakage_probe import ProbeError

FF_HOT = kit.Corner("ff_hot", "ff", 1.98, 85)

CELL = """\
* test cell
.subckt log_pixel VPD VDD VSS PDW PDD MODE MODEB RS RSB VBREF REF COL
XPD  PDD PDW VPD PDW sky130_fd_pr__pfet_01v8 w=4 l=4
XMN1 PDD MODE LOG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XMN3 REF MODEB LOG VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=4 as=0.12 ps=1.4
XMN2 LOG LOG VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1
C1 LOG VSS 1f
.ends
"""


def written(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Cell and deck
# ----------------------------------------------------------------------------

def test_switch_found_and_its_log_diffusion_bared(tmp_path):
    ports, body = leakage_probe.read_cell(written(tmp_path, CELL))
    text, devices, switch, side, terminals = leakage_probe.probe_cell(ports, body, bare=True)
    assert devices[switch][0] == "XMN3" and side == 3
    assert "l=4" in text and "as=0 ps=0" in text and "as=0.12" not in text
    assert ("xmn2", 1, "xmn2_1") in terminals and ("xmn2", 2, "xmn2_2") in terminals
    assert "vl_xmn3_3 xmn3_3 LOG 0" in text


def test_deck_drives_every_port_and_reads_both_gmin(tmp_path):
    text = leakage_probe.deck(written(tmp_path, CELL), FF_HOT)[0]
    assert text.startswith("* leakage probe")
    assert "eref_equal ref_equal 0 log_equal 0 1" in text
    assert text.count("\nop\n") == 2
    assert "option gmin=1e-16" in text


@pytest.mark.parametrize("text, message", [
    ("* nothing\n",                                      "no subcircuit log_pixel"),
    (CELL.replace(".ends\n", ""),                        "has no .ends"),
    (CELL.replace("XMN3 REF", "XMN3 VDD"),               "found 0"),
    (CELL.replace("XMN1 PDD", "XMN1 REF"),               "found 2"),
    (CELL.replace("LOG", "SIG"),                         "no net LOG"),
    (CELL.replace(" REF COL", " COL").replace("XMN3 REF", "XMN3 VDD"), "no port REF"),
    (CELL.replace("MODEB RS", "MODEB SPARE RS"),         "does not drive"),
])
def test_bad_cell_fails(tmp_path, text, message):
    with pytest.raises(ProbeError, match=message):
        leakage_probe.deck(written(tmp_path, text), FF_HOT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ProbeError, match="not found"):
        leakage_probe.read_cell(tmp_path / "absent.spice")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "launch", lambda deck, folder, name: (1, "Error: no model"))
    with pytest.raises(ProbeError, match="ngspice failed"):
        leakage_probe.probe(written(tmp_path, CELL), FF_HOT, tmp_path / "run")


def test_missing_figure_fails(tmp_path, monkeypatch):
    output = "log_high_0 = 2e-3\ni_high_0_xmn3_3 = 1e-12\ni_high_0_xmn2_1 = not a number\n"
    monkeypatch.setattr(kit, "launch", lambda deck, folder, name: (0, output))
    with pytest.raises(ProbeError, match="printed no i_high_0_xmn1_3"):
        leakage_probe.probe(written(tmp_path, CELL), FF_HOT, tmp_path / "run")


def test_main_reports_failure(tmp_path, capsys):
    assert leakage_probe.main([str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def test_main_refuses_an_unknown_corner(tmp_path, capsys):
    assert leakage_probe.main([str(written(tmp_path, CELL)), "--corner", "warm"]) == 1
    assert "no corner warm" in capsys.readouterr().err


def test_schematic_split_adds_up(tmp_path, sized, ngspice):
    """The built schematic has no diffusion areas, so REF at LOG leaves only edge leakage."""
    result = sized()
    path = tmp_path / "log_pixel.spice"
    path.write_text(netlist.cells(result.sizes)["log_pixel"])
    low, high = leakage_probe.probe(path, FF_HOT, tmp_path / "run")
    for figures in (low, high):
        assert figures["channel"] == pytest.approx(figures["bsim_channel"], rel=0.02)
        assert abs(figures["junction"]) < 1e-15
        assert abs(figures["switch_ref_at_log"]) < 0.02 * figures["switch"]
    assert high["switch"] == pytest.approx(low["switch"], rel=0.01)
    assert 0.1e-3 < low["log_level"] < 10e-3
