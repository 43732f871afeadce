import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params  # noqa: E402
import spice_deck  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_{cap}
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp {temp}
.param vdd=1.2
"""

NETLIST = """.subckt dac_unit vdd vss top in vrefp vrefn p1d p1db p2d sel gp gtwin
xcs top bottom cap_cmim w=13.75u l=13.75u
.ends dac_unit
.subckt integrator1_network vdd vss sump sumn outp outn
xcip0 sumn outp cap_cmim w=13.75u l=13.75u
xcip1 sumn outp cap_cmim w=13.75u l=13.75u
xcw1 sumn vss cparasitic c=10f
.ends integrator1_network
.subckt integrator2_network vdd vss topp bp sumn outp
xcsp0 topp bp cap_cmim w=9.08u l=9.08u
xcsp1 bp topp cap_cmim w=9.08u l=9.08u
xcip0 sumn outp cap_cmim w=9.08u l=9.08u
.ends integrator2_network
"""


def write(tmp_path, cap="typ", temp=27, netlist=NETLIST):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(cap=cap, temp=temp))
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    return header, cells


# CAPACITORS

def test_unit_capacitor_is_the_kits_286_ff(tmp_path):
    header, cells = write(tmp_path)
    caps = model_params.capacitors(cells, header)
    assert caps["unit_cap_f"] == pytest.approx(285.8e-15, rel=1e-3)
    assert caps["cint1_f"] == pytest.approx(2 * caps["unit_cap_f"], rel=1e-9)


def test_both_plate_orders_count(tmp_path):
    header, cells = write(tmp_path)
    caps = model_params.capacitors(cells, header)
    assert caps["cs2_f"] == pytest.approx(2 * caps["cint2_f"], rel=1e-9)


def test_cap_corners_move_the_area_term_in_order(tmp_path):
    values = {}
    for cap in ("bcs", "typ", "wcs"):
        folder = tmp_path / cap
        folder.mkdir()
        header, cells = write(folder, cap=cap)
        values[cap] = model_params.capacitors(cells, header)["unit_cap_f"]
    assert values["bcs"] < values["typ"] < values["wcs"]
    assert values["wcs"] / values["typ"] == pytest.approx(1.0993, rel=1e-3)


def test_missing_capacitor_fails(tmp_path):
    header, cells = write(tmp_path, netlist=NETLIST.replace("xcip0 sumn outp", "xcip0 sumn outn")
                          .replace("xcip1 sumn outp", "xcip1 sumn outn"))
    with pytest.raises(spice_deck.SimulationError, match="sumn and outp"):
        model_params.capacitors(cells, header)


def test_missing_subcircuit_fails(tmp_path):
    header, cells = write(tmp_path, netlist=NETLIST.split(".subckt integrator2_network")[0])
    with pytest.raises(spice_deck.SimulationError, match="integrator2_network"):
        model_params.capacitors(cells, header)


def test_header_without_cap_corner_fails(tmp_path):
    header, cells = write(tmp_path)
    header.write_text(header.read_text().replace("cornerCAP.lib cap_typ", "cornerCAP.lib nokit"))
    with pytest.raises(spice_deck.SimulationError, match="cap_cmim corner"):
        model_params.capacitors(cells, header)


def test_temperature_comes_from_the_header(tmp_path):
    header, _ = write(tmp_path, temp=-40)
    assert model_params.corner_temperature(header) == -40


# DECKS

def test_mismatch_sections_replace_the_corners():
    text = spice_deck.corner_header(HEADER.format(cap="wcs", temp=85), mismatch=True)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_wcs_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert spice_deck.corner_header(HEADER, mismatch=False) == HEADER


def test_compose_sets_a_parameter_and_fails_on_an_unknown_one(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param xcm1=0.6 xcm2=0.6\n.include ../design/none.sp\n.end\n")
    header, cells = write(tmp_path)
    text = spice_deck.compose(deck, header, cells, params={"xcm2": "0.61"}, seed=11)
    assert ".param xcm1=0.6 xcm2=0.61" in text
    assert ".option seed=11" in text
    assert f".include {(tmp_path.parent / 'design/none.sp').resolve()}" in text
    with pytest.raises(spice_deck.SimulationError, match="no .param vin"):
        spice_deck.compose(deck, header, cells, params={"vin": "0.2"})


def test_figures_read_numbers_and_skip_garbled_lines():
    found = spice_deck.figures("alpha_u = 0.1494\nthreshold_1 = -3.4e-01\nbad = 1.2.3x\nnoise_uvrms = 21\n")
    assert found == {"alpha_u": 0.1494, "threshold_1": -0.34, "noise_uvrms": 21.0}
    with pytest.raises(spice_deck.SimulationError, match="bad"):
        spice_deck.need(found, ["bad"], "deck")


def test_failed_ngspice_run_raises(tmp_path):
    deck = "broken deck\nv1 1 0 1\nr1 1 0 nosuchvalue\n.op\n.end\n"
    with pytest.raises(spice_deck.SimulationError, match="ngspice failed"):
        spice_deck.run(deck, tmp_path, "broken", minutes=1)


# OFFSET SIGMA

def test_offset_sigma_is_the_corners_own_in_volts():
    entries = ["tt=46.4", "ss_cold=43.7", "ss_hot=58.1"]
    assert model_params.corner_offset_sigma(entries, "ss_hot") == pytest.approx(0.0581)
    assert model_params.corner_offset_sigma(entries, "tt") == pytest.approx(0.0464)


@pytest.mark.parametrize("entries, message", [
    (["tt=46.4"], "no offset sigma for corner ff_hot"),
    (["tt=46.4", "ff_hot"], "not CORNER=MV"),
    (["ff_hot=4x"], "not CORNER=MV"),
    (["ff_hot=-1"], "not CORNER=MV"),
    (["ff_hot=nan"], "not CORNER=MV"),
    (["ff_hot=48.1", "ff_hot=50"], "given twice"),
])
def test_missing_or_garbled_offset_sigma_fails(entries, message):
    with pytest.raises(spice_deck.SimulationError, match=message):
        model_params.corner_offset_sigma(entries, "ff_hot")
