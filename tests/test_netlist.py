import re

import pytest

from flux_octet import netlist
from flux_octet.blocks import cell, sizes as sizesmod

DEVICE = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) (\S+) w=([\d.]+) l=([\d.]+)$")


def parse(text):
    devices = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, body, model, w, l = match.groups()
            devices[name] = (drain, gate, source, body, model, float(w), float(l))
    return devices


def test_cell_ports_and_devices():
    text = netlist.cell_netlist()
    assert ".subckt z8t_cell WBL WBLB RBL RBLB WWL RWL VDD VSS\n" in text
    devices = parse(text)
    assert set(devices) == {d.name for d in cell.DEVICE_TABLE}
    assert devices["NR0"][:5] == ("RBL", "Q", "RWL", "VSS", "sky130_fd_pr__nfet_01v8")
    assert devices["PU1"][:5] == ("QB", "Q", "VDD", "VDD", "sky130_fd_pr__pfet_01v8")
    assert " m=" not in text


def test_fingers_repeat_the_instance(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[z8t_cell]\npu = {w = 0.42, l = 0.15}\npd = {w = 0.84, l = 0.15}\n"
                    "pg = {w = 0.63, l = 0.15, nf = 2}\nnr = {w = 0.84, l = 0.15}\n")
    devices = parse(netlist.cell_netlist(cell.sizes(path)))
    assert {"PG0a", "PG0b", "PG1a", "PG1b"} <= set(devices)
    assert devices["PG0b"][5] == 0.63


@pytest.mark.parametrize("table, message", [
    ("pu = {w = 0.41, l = 0.15}", "smallest model bin"),
    ("pu = {w = 0.422, l = 0.15}", "5 nm grid"),
    ("pu = {w = 0.42}", "needs w and l"),
    ("pu = {w = 0.42, l = 0.15, m = 2}", "needs w and l"),
])
def test_bad_sizes_fail(tmp_path, table, message):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[z8t_cell]\n{table}\npd = {{w = 0.84, l = 0.15}}\n"
                    "pg = {w = 1.26, l = 0.15}\nnr = {w = 0.84, l = 0.15}\n")
    with pytest.raises(sizesmod.SizeError, match=message):
        cell.sizes(path)


def test_missing_role_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[z8t_cell]\npu = {w = 0.42, l = 0.15}\n")
    with pytest.raises(sizesmod.SizeError, match="missing"):
        cell.sizes(path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(sizesmod.SizeError, match="not found"):
        cell.sizes(tmp_path / "none.toml")
    path = tmp_path / "sizes.toml"
    path.write_text("[z8t_cell\n")
    with pytest.raises(sizesmod.SizeError):
        cell.sizes(path)
