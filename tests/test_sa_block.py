import copy

import pytest

from flux_octet import netlist
from flux_octet.blocks import sa
from flux_octet.kit import MIN_W_UM

SIZES = sa.sizes(sa.sizesmod.ROOT / "tests" / "cases" / "drwb_sa_sizes.toml")


def devices_of(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, w, l = line.split()
            found[name] = (drain, gate, source, body, model, w, l)
    return found


def test_table_gives_the_paper_decode():
    assert sa.decoder_ties() == {
        "rs_selected": "READ", "rs_unselected": "WRITE",
        "ws_selected": "WRITE", "ws_unselected": "VSS",
        "wsb_selected": "WRITE", "wsb_unselected": "VSS"}


@pytest.mark.parametrize("read, write, net", [
    ("off", "off", "VSS"), ("on", "off", "READ"), ("off", "on", "WRITE"), ("on", "on", "VDD")])
def test_each_rs_entry_moves_one_tie(read, write, net):
    table = copy.deepcopy(sa.TRUTH_TABLE)
    table["RS"]["unselected_read"] = read
    table["RS"]["unselected_write"] = write
    assert sa.decoder_ties(table)["rs_unselected"] == net
    assert sa.decoder_ties(table)["rs_selected"] == "READ"


def test_swapped_rs_entry_changes_the_netlist_alone():
    table = copy.deepcopy(sa.TRUTH_TABLE)
    table["RS"]["unselected_write"] = "off"
    plain = devices_of(netlist.sa_netlist(SIZES))
    swapped = devices_of(netlist.sa_netlist(SIZES, table))
    assert set(plain) == set(swapped)
    changed = {name for name in plain if plain[name] != swapped[name]}
    assert changed == {"XRSAPB2", "XRSANB2"}
    assert swapped["XRSANB2"][1] == "VSS" and plain["XRSANB2"][1] == "WRITE"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.pop("WSB"), "needs RS, WS and WSB"),
    (lambda t: t["RS"].pop("selected_read"), "entries for"),
    (lambda t: t["RS"].update(selected_read="maybe"), "unknown state"),
    (lambda t: t["RS"].update(selected_read="din"), "cannot be built"),
    (lambda t: t["WS"].update(unselected_write="din"), "same cases"),
])
def test_garbled_table_fails(edit, message):
    table = copy.deepcopy(sa.TRUTH_TABLE)
    edit(table)
    with pytest.raises(sa.TableError, match=message):
        sa.decoder_ties(table)


def test_loads_on_in_have_twins_on_inb():
    def loads(node):
        found = []
        for device in sa.DEVICE_TABLE:
            for terminal in ("drain", "gate", "source"):
                if getattr(device, terminal) == node:
                    found.append((device.kind, device.role.rstrip("01"), "gate" if terminal == "gate" else "diffusion"))
        return sorted(found)
    assert loads("IN") == loads("INB")
    assert loads("RBL") == loads("RBLB")
    assert loads("WBL") == loads("WBLB")


def test_netlist_ports_and_fingers():
    text = netlist.sa_netlist(SIZES)
    assert f".subckt drwb_sa {' '.join(sa.PORTS)}\n" in text
    found = devices_of(text)
    assert {"XN0a", "XN0b", "XN1a", "XN1b"} <= set(found)
    assert " m=" not in text
    for name, values in found.items():
        assert float(values[5].split("=")[1]) >= MIN_W_UM, name


def test_latch_fingers_keep_a_model_when_narrowed():
    for role in ("latch_n0", "latch_n1", "latch_p", "tail", "rs"):
        assert SIZES[role].w * 0.8 >= MIN_W_UM - 1e-9, role
