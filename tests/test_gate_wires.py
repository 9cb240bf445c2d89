from pathlib import Path

import pytest
from conftest import edited_case

from layout import gate_wires

CASES = Path(__file__).parent / "cases"

# CELL 0 OF THE CASE
TOTALS = {"ip": 4.775, "in": 4.72, "qn": 4.43, "qp": 4.64, "mid": 5.205}
TO_MID = {"ip": 0.015, "in": 0.02, "qn": 0.03, "qp": 0.04, "mid": 0.0}


def swapped(tmp_path):
    """The case with the two nets of every capacitor in the other order."""
    lines = []
    for line in (CASES / "gate_wires.spice").read_text().splitlines():
        fields = line.split()
        if line.startswith("C"):
            fields[1], fields[2] = fields[2], fields[1]
        lines.append(" ".join(fields))
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, change):
    return edited_case(CASES / "gate_wires.spice", tmp_path, change)


# CAPACITORS
def test_pairs_in_both_orders(tmp_path):
    for path in (CASES / "gate_wires.spice", swapped(tmp_path)):
        pairs = gate_wires.read_capacitors(path)
        assert pairs["g_ip0", "g_mid0"] == pytest.approx(0.015)
        assert pairs["g_in0", "g_ip0"] == pytest.approx(0.5)
        assert pairs["g_ip0", "vss"] == pytest.approx(4.0)
        assert len(pairs) == 13


def test_cell_figures_in_both_orders(tmp_path):
    for path in (CASES / "gate_wires.spice", swapped(tmp_path)):
        figures = gate_wires.cell_figures(gate_wires.read_capacitors(path), 0)
        assert sorted(figures) == sorted(TOTALS)
        for phase, (total, to_mid) in figures.items():
            assert total == pytest.approx(TOTALS[phase], abs=1e-9)
            assert to_mid == pytest.approx(TO_MID[phase], abs=1e-9)


def test_printed_mid_coupling(capsys):
    gate_wires.main(CASES / "gate_wires.spice", 0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mid_coupling_ff"]) == pytest.approx(0.105, abs=1e-4)
    assert float(printed["g_mid_total_ff"]) == pytest.approx(5.205, abs=1e-3)
    assert float(printed["g_qp_to_mid_ff"]) == pytest.approx(0.04, abs=1e-4)


def test_farads_scales():
    assert gate_wires.farads("6.5526e-16") == pytest.approx(6.5526e-16)
    assert gate_wires.farads("10a") == pytest.approx(1e-17)
    assert gate_wires.farads("0.5F") == pytest.approx(5e-16)
    assert gate_wires.farads("2p") == pytest.approx(2e-12)


# BAD INPUT
@pytest.mark.parametrize("value", ["1.2x", "1fF", "abc", "2u"])
def test_unreadable_value_fails(tmp_path, value):
    path = edited(tmp_path, lambda lines: [line.replace("C7 g_qn0 g_mid0 3e-17", f"C7 g_qn0 g_mid0 {value}")
                                           for line in lines])
    with pytest.raises(ValueError, match="unreadable"):
        gate_wires.read_capacitors(path)


def test_capacitor_without_value_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("C7 g_qn0 g_mid0 3e-17", "C7 g_qn0 g_mid0")
                                           for line in lines])
    with pytest.raises(ValueError, match="without two nets"):
        gate_wires.read_capacitors(path)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(ValueError, match="no capacitors"):
        gate_wires.read_capacitors(path)


def test_missing_gate_net_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("C") or "g_qn0" not in line])
    pairs = gate_wires.read_capacitors(path)
    with pytest.raises(ValueError, match="g_qn0"):
        gate_wires.cell_figures(pairs, 0)


def test_cell_without_wires_fails():
    pairs = gate_wires.read_capacitors(CASES / "gate_wires.spice")
    with pytest.raises(ValueError, match="g_in1"):
        gate_wires.cell_figures(pairs, 1)
