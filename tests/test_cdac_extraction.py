"""Extracted C-DAC parasitics and bridge sizing"""

import pytest

from size_cdac import array_parasitics, bridge_for, lsb_span_units, spice_value

# one half with known parasitics: Cp = 2 + 1 + 0.5 fF, Cc = 0.1 fF
NETLIST = """* test array
.subckt cdac top_p top_n lsb_p lsb_n bot_p9 bot_p4 bot_p3 bot_p0 avss
X0 top_p bot_p9 sky130_fd_pr__cap_mim_m3_1 l=2.615 w=2.615
X1 lsb_p top_p sky130_fd_pr__cap_mim_m3_1 l=2.615 w=2.695
C1 avss lsb_p 2f
C2 lsb_p untied_substrate 1e-15
C3 bot_p9 lsb_p 0.5f
C4 {first} {second} 1e-16
C5 bot_p3 lsb_p 12e-15
C6 bot_p0 lsb_p 3.0f
C7 top_p bot_p4 0.4f
C8 bot_p3 top_p 50a
C9 avss top_p 7f
C10 bot_p9 top_p 20f
C11 lsb_n avss 9f
C12 lsb_n top_n 0.3f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cdac.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [("lsb_p", "top_p"), ("top_p", "lsb_p")])
def test_known_parasitics_either_order(tmp_path, first, second):
    figures = array_parasitics(write(tmp_path, NETLIST.format(first=first, second=second)))
    assert figures["lsb_ff"] == pytest.approx(3.5)
    assert figures["coupling_ff"] == pytest.approx(0.1)
    assert figures["lsb_fringe_ff"] == pytest.approx(15.0 / 15)
    assert figures["bit4_fringe_ff"] == pytest.approx(0.4)
    assert figures["direct_ff"] == pytest.approx(0.05)
    assert figures["top_ff"] == pytest.approx(7.05)
    assert figures["bottom_ff"][9] == pytest.approx(0.5)
    assert figures["bottom_ff"][3] == pytest.approx(0.05)


def test_halves_are_read_apart(tmp_path):
    figures = array_parasitics(write(tmp_path, NETLIST.format(first="lsb_p", second="top_p")), side="n")
    assert figures["lsb_ff"] == pytest.approx(9.0)
    assert figures["coupling_ff"] == pytest.approx(0.3)


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        array_parasitics(tmp_path / "none.spice")
    with pytest.raises(ValueError):
        array_parasitics(write(tmp_path, NETLIST.format(first="lsb_p", second="top_p").replace("2f", "two")))
    with pytest.raises(ValueError):
        array_parasitics(write(tmp_path, "* empty\n.subckt cdac a b\nC1 a b 1f\n.ends\n"))


def test_spice_values():
    assert spice_value("3.5e-16") == pytest.approx(3.5e-16)
    assert spice_value("0.35f") == pytest.approx(3.5e-16)
    assert spice_value("0.35fF") == pytest.approx(3.5e-16)
    assert spice_value("350a") == pytest.approx(3.5e-16)
    with pytest.raises(ValueError):
        spice_value("0.35x")


def test_bridge_for_bare_units_is_the_plain_formula():
    unit, cp, cc = 15.29, 7.3, 0.36
    assert bridge_for(unit, cp, cc) == pytest.approx(unit + (cp - 15 * cc) / 15)
    assert bridge_for(unit, 0.0, 0.0) == pytest.approx(unit)


def test_bridge_gives_the_ideal_span():
    unit, cp, cc = 15.29, 7.3, 0.36
    fringes = {"lsb_fringe_ff": 0.66, "bit4_fringe_ff": 0.5, "direct_ff": 0.15}
    bridge = bridge_for(unit, cp, cc, **fringes)
    assert lsb_span_units(unit, bridge, cp, cc, **fringes) == pytest.approx(15 / 16)
    assert bridge == pytest.approx(15.729, abs=0.005)


def test_span_moves_with_the_bridge_and_cp():
    unit = 15.29
    assert lsb_span_units(unit, unit, 0.0, 0.0) == pytest.approx(15 / 16)
    assert lsb_span_units(unit, 2 * unit, 0.0, 0.0) == pytest.approx(30 / 17)
    assert lsb_span_units(unit, unit, unit, 0.0) < 15 / 16
    assert lsb_span_units(unit, unit, 0.0, 0.1) > 15 / 16
