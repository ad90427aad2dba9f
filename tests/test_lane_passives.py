# ----------------------------------------------------------------------------
# test_lane_passives.py  --  the lane bench with the passives at another corner
# ----------------------------------------------------------------------------
import pytest

from pyrecv import lane_passives
from pyrecv.waves import MeasureError, ngspice_failures

MODELS = "/kit/libs.tech/ngspice/models"


def header(res="bcs", cap="bcs", mismatch=""):
    return (f".lib {MODELS}/cornerMOSlv.lib mos_ff{mismatch}\n"
            f".lib {MODELS}/cornerRES.lib res_{res}{mismatch}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}{mismatch}\n"
            f".lib {MODELS}/cornerHBT.lib hbt_bcs{mismatch}\n"
            ".temp 85\n.param vddi=0.25\n")


@pytest.mark.parametrize("mismatch", ["", "_mismatch"])
def test_both_passive_sections_are_swapped_and_nothing_else(mismatch):
    text = lane_passives.swap_passives(header(mismatch=mismatch), "wcs")
    assert f"cornerRES.lib res_wcs{mismatch}\n" in text
    assert f"cornerCAP.lib cap_wcs{mismatch}\n" in text
    # transistors, the bipolar section, temperature and parameters are kept
    assert f"mos_ff{mismatch}\n" in text and f"hbt_bcs{mismatch}\n" in text
    assert ".temp 85\n.param vddi=0.25\n" in text
    assert "bcs" not in text.replace("hbt_bcs", "")


def test_each_corner_in_either_direction():
    assert "res_bcs" in lane_passives.swap_passives(header("wcs", "typ"), "bcs")
    assert "cap_bcs" in lane_passives.swap_passives(header("wcs", "typ"), "bcs")
    with pytest.raises(MeasureError):
        lane_passives.swap_passives(header(), "nokit")


@pytest.mark.parametrize("broken", [
    header().replace("cornerRES", "cornerXYZ"),            # no resistor section
    header() + f".lib {MODELS}/cornerCAP.lib cap_typ\n",    # a second capacitor section
    "",                                                     # an empty header
])
def test_a_header_without_exactly_one_of_each_section_fails(broken):
    with pytest.raises(MeasureError):
        lane_passives.swap_passives(broken, "wcs")


def test_the_deck_takes_the_header_and_cells_in_place_of_its_title():
    deck = "* pyrecv lane\n.include $PDK_ROOT/x.spice\n.include $ROOT/benches/wire.inc\n.end\n"
    text = lane_passives.lane_deck(deck, "/run/h.inc", "/run/cells.spice", "/project", "/kit")
    lines = text.split("\n")
    assert lines[1:5] == [".include /run/h.inc", ".include /run/cells.spice",
                          ".include /kit/x.spice", ".include /project/benches/wire.inc"]
    assert "pyrecv lane" not in text
    with pytest.raises(MeasureError):
        lane_passives.lane_deck(".include x\n", "h", "c", "/p", "/k")


def test_a_failed_ngspice_run_is_seen_in_its_log():
    assert ngspice_failures("Circuit: lane\nNo. of Data Rows : 4000\n") == []
    for line in ("Error: unknown subckt: charge_pump", "doAnalyses: TRAN:  Timestep too small",
                 "simulation(s) aborted", "Error on line 12", "Simulation interrupted due to error!",
                 "Warning: singular matrix:  check node xrx.a",
                 "Unable to find definition of model xdrv.xmnres:sg13g2_lv_nmos_psp",
                 "ERROR: 3 errors in the deck", "Fatal: out of memory", "delta too small"):
        assert ngspice_failures(f"Circuit: lane\n{line}\n") == [line]


