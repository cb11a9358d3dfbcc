# ============================================================================
# test_netlists.py  Ports and circuit conventions of the leaf blocks
# ============================================================================

from pathlib import Path

import pytest

from fesduplex import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

PORTS = {
    "tx_mux84":   "d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss",
    "tx_ser41":   "q0 q1 q2 q3 p0 p90 p180 p270 dout doutb vdd vss",
    "tx_driver":  "din seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 quiet pad vdd vss",
    "tx_replica": "dinb rep0 rep1 rep2 rep3 rep4 rep5 quiet rep vdd vss",
    "rx_sub":     "pad rep subp subn vdd vss",
    "rx_amp":     "inp inn pk0 pk1 pk2 pk3 vbn outp outn vdd vss",
    "rx_slicer":  "inp inn clk vos0 vos1 vos2 vos3 vos4 vos5 vsign q qb vdd vss",
    "rx_deser":   "de do cks cksb ck4 ck4b ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss",
    "rx_fwdclk":  "ckp ckn vbn ck8 ck8b vdd vss",
    "rx_clkdly":  "ck8 ck8b dly0 dly1 dly2 dly3 dly4 dly5 dly6 cks cksb vdd vss",
    "rx_clkdiv":  "cks cksb ck4 ck4b ck2 ck2b vdd vss",
    "rx_bias":    "iref vbn vdd vss",
}


@pytest.mark.parametrize("block", sorted(PORTS))
def test_block_ports(block):
    found = netlist.read(ROOT / "spice" / f"{block}.sp")
    assert block in found
    assert found[block].ports == PORTS[block].split()


@pytest.mark.parametrize("block", sorted(PORTS))
def test_block_conventions(block):
    found = netlist.read(ROOT / "spice" / f"{block}.sp")
    breaches = []
    for subcircuit in found.values():
        helper = subcircuit.name != block
        breaches += [f"{subcircuit.name}: {line}" for line in netlist.problems(subcircuit, found, helper)]
    assert breaches == []


def test_helpers_carry_block_prefix():
    for block in PORTS:
        for name in netlist.read(ROOT / "spice" / f"{block}.sp"):
            assert name == block or name.startswith(block + "_")


def test_breaches_are_found():
    found = netlist.read(CASES / "bad_block.sp")
    lines = netlist.problems(found["bad_block"], found)
    text = "\n".join(lines)
    assert "element kind 'e'" in text
    assert "asej must be" in text
    assert "a capacitor carries kc" in text
    assert "no 2 ohm series resistor" in text
    assert "series resistance must be 6.3 ohm per nH" in text
    assert "net mid: no 0.15 fF wire load" in text
    assert "bulk on vdd" in text


def test_clean_case_passes():
    found = netlist.read(CASES / "good_block.sp")
    assert netlist.problems(found["good_block"], found) == []


def test_helper_ports_are_loaded_by_the_parent():
    found = netlist.read(CASES / "good_block.sp")
    bare = netlist.Subcircuit("good_block_inv", ["a", "y"], [line for line in found["good_block"].lines
                                                           if not line[0].lower().startswith("cw_")])
    assert netlist.problems(bare, found, helper=True) == ["net cx: no 0.15 fF wire load",
                                                          "net lx: no 0.15 fF wire load"]
    assert "net a: no 0.15 fF wire load" in netlist.problems(bare, found)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "absent.sp")
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt broken a b\nR1 a b {100*kr}\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read(broken)
    stray = tmp_path / "stray.sp"
    stray.write_text("R1 a b 100\n")
    with pytest.raises(netlist.NetlistError, match="outside any subcircuit"):
        netlist.read(stray)
