import pytest

from flux_octet import ROOT, capbalance
from flux_octet.capbalance import BalanceError

FIXTURE = ROOT / "tests" / "cases" / "capbalance_slice.spice"


def netlist(tmp_path, body):
    path = tmp_path / "drwb_sa.spice"
    path.write_text(f"* extracted\n.subckt drwb_sa RBL RBLB VDD VSS\n{body}.ends\n")
    return path


def test_sum_of_one_node_by_hand():
    # IN: C0 0.12, C2 0.034, C3 0.21, C5 0.042 and C8 0.31 fF
    total, count = capbalance.node_sum(capbalance.capacitors(FIXTURE), "IN")
    assert count == 5
    assert total == pytest.approx(0.716, abs=1e-9)


def test_fixture_is_balanced():
    balance = capbalance.check(FIXTURE)
    assert balance.sums_ff[1] == pytest.approx(0.704, abs=1e-9)
    assert balance.difference_ff == pytest.approx(0.012, abs=1e-9)
    assert balance.met


def test_capacitor_between_the_nodes_counts_for_both(tmp_path):
    balance = capbalance.check(netlist(tmp_path, "C0 IN INB 1f\n"))
    assert balance.sums_ff == pytest.approx((1.0, 1.0))
    assert balance.counts == (1, 1)


@pytest.mark.parametrize("inb, met", [(0.81, True), (0.79, False)])
def test_just_past_the_limit(tmp_path, inb, met):
    balance = capbalance.check(netlist(tmp_path, f"C0 IN VSS 1f\nC1 INB VSS {inb}f\n"))
    assert balance.met is met


@pytest.mark.parametrize("larger, smaller", [("IN", "INB"), ("INB", "IN")])
def test_unequal_in_both_orders(tmp_path, capsys, larger, smaller):
    path = netlist(tmp_path, f"C0 {larger} VSS 1.5f\nC1 {smaller} VSS 1.0f\n")
    assert not capbalance.check(path).met
    assert capbalance.main([str(path)]) == 1
    assert "not met" in capsys.readouterr().out


def test_names_ignore_case(tmp_path):
    balance = capbalance.check(netlist(tmp_path, "C0 in VSS 1f\nC1 Inb VSS 1f\n"))
    assert balance.counts == (1, 1) and balance.met


def test_main_passes_the_fixture(capsys):
    assert capbalance.main([str(FIXTURE)]) == 0
    out = capsys.readouterr().out
    assert "IN: 0.716 fF over 5 capacitors" in out and "met" in out


@pytest.mark.parametrize("body, message", [
    ("C0 IN VSS\nC1 INB VSS 1f\n", "not understood"),
    ("C0 IN VSS 1.2q\nC1 INB VSS 1f\n", "not a capacitance"),
    ("C0 IN VSS 1f extra\nC1 INB VSS 1f\n", "not understood"),
    ("C0 IN VSS -1f\nC1 INB VSS 1f\n", "negative"),
    ("C0 IN VSS 1f\nC1 TAIL VSS 1f\n", "no capacitor on INB"),
    ("X0 IN INB TAIL VSS nfet\n", "no capacitors"),
    ("C0 IN VSS 1f\nR0 INB INB__1 12.5\nC1 INB VSS 1f\n", "C-only"),
    ("+ 1f\nC0 IN VSS 1f\n", "nothing to continue"),
])
def test_garbled_or_incomplete_netlist_fails(tmp_path, capsys, body, message):
    path = netlist(tmp_path, body) if not body.startswith("+") else tmp_path / "x.spice"
    if body.startswith("+"):
        path.write_text(body)
    with pytest.raises(BalanceError, match=message):
        capbalance.check(path)
    assert capbalance.main([str(path)]) == 1
    assert message.split()[0] in capsys.readouterr().err


def test_continued_capacitor_line_is_read(tmp_path):
    balance = capbalance.check(netlist(tmp_path, "C0 IN VSS\n+ 1f\nC1 INB VSS 1f\n"))
    assert balance.sums_ff == pytest.approx((1.0, 1.0))


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(BalanceError, match="not found"):
        capbalance.check(tmp_path / "drwb_sa.spice")
    assert capbalance.main([str(tmp_path / "drwb_sa.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def test_same_node_twice_fails(tmp_path):
    with pytest.raises(BalanceError, match="two different nodes"):
        capbalance.check(FIXTURE, ("IN", "in"))
