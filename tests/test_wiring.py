import pytest

from drawnasync import wiring

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 10f
C1 b vss 4e-15
C2 a b 2.5f
C3 b vss 1.5e-15
.ends
"""


def test_sums_each_net_with_coupling_on_both(tmp_path):
    total = wiring.net_capacitance(NETLIST)
    assert total["a"] == pytest.approx(12.5e-15)
    assert total["b"] == pytest.approx(8e-15)


def test_pair_difference_in_both_orders(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), "a/b", "b/a"]) == 0
    first, second = capsys.readouterr().out.splitlines()
    assert first == "a/b: 12.5 fF / 8.0 fF, 36.0 %"
    assert second == "b/a: 8.0 fF / 12.5 fF, 36.0 %"


def test_missing_net_and_garbled_value_fail(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), "a/c"]) == 1
    path.write_text(NETLIST.replace("10f", "1O f"))
    assert wiring.main([str(path), "a/b"]) == 1
    assert wiring.main([str(tmp_path / "none.spice"), "a/b"]) == 1
