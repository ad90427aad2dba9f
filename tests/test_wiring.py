# ----------------------------------------------------------------------------
# test_wiring.py  --  known-answer tests of the extracted wiring readout
# ----------------------------------------------------------------------------
import pytest

from pyrecv import wiring
from pyrecv.waves import MeasureError

PORTS = "RX A B C OUTB P1S P4S KC P2S KAB VCL VDD VSS"

# Another cell first, whose capacitors must not be counted
OTHER = """\
.subckt trim_array A RX VSS
Cw0 A VSS 9e-15
Cw1 A RX 9e-15
.ends trim_array
"""

# Hand totals (fF): A 2 + 0.5 + 0.25 = 2.75 without RX, C 1 + 0.25 = 1.25
# without RX, RX 1.2 + 0.4 = 1.6 without A and C, A-RX 1.5 and C-RX 0.3.
PUMP = f"""\
* charge_pump, extracted by Magic
.subckt charge_pump {PORTS}
X0 A RX cap_cmim l=7.7u w=7.7u
X1 B P2S A VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.4u
Cw0 A VSS 2e-15
Cw1 A RX 1.5e-15
Cw2 B A 5e-16
Cw3 C VSS 1e-15
Cw4 RX C 3e-16
Cw5 C A 2.5e-16
Cw6 RX VSS 1.2e-15
Cw7 KC RX 4e-16
Cw8 B VSS 7e-16
.ends charge_pump
"""


def write(tmp_path, text):
    path = tmp_path / "charge_pump.spice"
    path.write_text(text)
    return path


def figures_of(tmp_path, text):
    return wiring.pump_figures(wiring.read_wiring(write(tmp_path, text), "charge_pump"))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_loads_and_couplings(tmp_path):
    figures = figures_of(tmp_path, OTHER + PUMP)
    assert figures["a_load_ff"] == pytest.approx(2.75, rel=1e-9)
    assert figures["c_load_ff"] == pytest.approx(1.25, rel=1e-9)
    assert figures["rx_load_ff"] == pytest.approx(1.6, rel=1e-9)
    assert figures["a_rx_ff"] == pytest.approx(1.5, rel=1e-9)
    assert figures["c_rx_ff"] == pytest.approx(0.3, rel=1e-9)


def test_pair_is_summed_in_both_orders(tmp_path):
    extra = PUMP.replace(".ends", "Cw9 RX A 2e-16\nCw10 A RX 1e-16\n.ends")
    figures = figures_of(tmp_path, extra)
    assert figures["a_rx_ff"] == pytest.approx(1.8, rel=1e-9)
    assert figures["a_load_ff"] == pytest.approx(2.75, rel=1e-9)
    assert figures["rx_load_ff"] == pytest.approx(1.6, rel=1e-9)


def test_unequal_nets_are_not_swapped(tmp_path):
    swapped = PUMP.replace("Cw0 A VSS 2e-15", "Cw0 C VSS 2e-15").replace("Cw3 C VSS 1e-15", "Cw3 A VSS 1e-15")
    figures = figures_of(tmp_path, swapped)
    assert figures["a_load_ff"] == pytest.approx(1.75, rel=1e-9)
    assert figures["c_load_ff"] == pytest.approx(2.25, rel=1e-9)


def test_suffixed_values(tmp_path):
    suffixed = PUMP.replace("A VSS 2e-15", "A VSS 2f").replace("B A 5e-16", "B A 0.0005p")
    assert figures_of(tmp_path, suffixed)["a_load_ff"] == pytest.approx(2.75, rel=1e-9)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    OTHER,
    PUMP.replace("1e-15", "1e-1S5"),
    PUMP.replace("Cw3 C VSS 1e-15", "Cw3 C VSS"),
    PUMP.replace("Cw6 RX VSS 1.2e-15", "Cw6 RX VSS -1.2e-15"),
    PUMP.replace(".ends charge_pump\n", ""),
    PUMP.replace("Cw4 RX C 3e-16", "Cw4 RX C\n+ 3e-16"),
    PUMP.replace(f".subckt charge_pump {PORTS}", ".subckt charge_pump RX B C VSS"),
])
def test_bad_netlist_exits_nonzero(tmp_path, capsys, text):
    assert wiring.main([str(write(tmp_path, text))]) != 0
    assert "wiring:" in capsys.readouterr().err


def test_missing_file_and_unset_netlist(tmp_path, monkeypatch):
    assert wiring.main([str(tmp_path / "absent.spice")]) != 0
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main([]) != 0


def test_unknown_net_is_refused(tmp_path):
    read = wiring.read_wiring(write(tmp_path, PUMP), "charge_pump")
    with pytest.raises(MeasureError):
        read.load("N4")


def test_prints_figures(tmp_path, capsys):
    assert wiring.main([str(write(tmp_path, PUMP))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "a_load_ff = 2.75" in lines
    assert "rx_load_ff = 1.6" in lines
