import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from flux_octet import benches, netlist
from flux_octet.blocks import cell, column, sa
from flux_octet.blocks import sizes as sizesmod
from flux_octet.spec import Point
from flux_octet.spice import runner

COLUMN_BENCHES = [name for name, chosen in benches.BENCHES.items() if chosen.block == column.NAME]
TT = Point("tt", "tt", 1.8, 27)
SS_HOT = Point("ss_hot", "ss", 1.2, 125)
FF_COLD = Point("ff_cold", "ff", 1.95, -40)

# nets that only the column's own row drivers and timer may drive
DRIVEN_INSIDE = re.compile(r"(^|\.)(rwl\d*|wwl\d*|rwlen|wwlen|sae|rse|rs_b|pre_b)$", re.IGNORECASE)
SOURCE = re.compile(r"^([vibegfh]\w*)\s+(\S+)\s+(\S+)", re.IGNORECASE)
CELL_STORAGE = re.compile(r"^v\(\w+\.xc\d+\.qb?\)$", re.IGNORECASE)


def in_parallel(*calls):
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(call, *args, **kwargs) for call, args, kwargs in calls]
        return [future.result() for future in futures]


def subckts(text):
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE):
        found[match.group(1)] = match.group(2).split()
    return found


def circuit_lines(deck: str) -> list:
    """The deck's lines outside its .control section."""
    lines, control = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control:
            lines.append(line.strip())
    return lines


def driven_inside(deck: str) -> list:
    """Sources in a deck that touch a net which only the column may drive."""
    found = []
    for line in circuit_lines(deck):
        match = SOURCE.match(line)
        if match and any(DRIVEN_INSIDE.search(net.strip("()")) for net in match.groups()[1:]):
            found.append(line.strip())
    return found


def initial_nodes(deck: str) -> list:
    return [node for line in deck.splitlines() if line.lower().startswith(".ic")
            for node in re.findall(r"v\([^)]*\)", line, re.IGNORECASE)]


def test_ports_in_order():
    text = netlist.column_netlist()
    ports = subckts(text)[column.NAME]
    assert ports == [f"ROW{row}" for row in range(16)] + ["CLK", "RESET", "READ", "WRITE", "SEL", "DIN",
                                                         "DOUT", "VDD", "VSS"]
    assert " m=" not in text


def test_every_instance_matches_its_subcircuit():
    text = netlist.column_netlist()
    known = {**subckts(text), **subckts(netlist.cell_netlist()), **subckts(netlist.sa_netlist())}
    assert set(subckts(text)) == {column.NAME, "z8t_rowdrv", "z8t_inlatch", "z8t_timer"}
    count = 0
    for line in text.splitlines():
        if line.startswith("x"):
            name, *nets, target = line.split()
            assert target in known, line
            assert len(nets) == len(known[target]), line
            count += 1
    assert count == 16 + 16 + 18 + 1 + 1 + 2 + 2 + 16


def test_labelled_nets_are_column_nets():
    top = column.TOP
    nets = {net for instance in top.instances for net in instance.nets}
    for name in [f"rwl{row}" for row in range(16)] + [f"wwl{row}" for row in range(16)]:
        assert name in nets
    assert {"sae", "pre_b", "rbl", "rblb", "wbl", "wblb"} <= nets
    slice_instance = next(instance for instance in top.instances if instance.name == "xsa")
    wired = dict(zip(sa.PORTS, slice_instance.nets))
    assert wired["RBL"] == "rbl" and wired["WBLB"] == "wblb" and wired["SAE"] == "sae"
    assert wired["MUX"] == "VDD" and wired["RESET"] == "RESET" and wired["DOUT"] == "DOUT"


def test_busy_state_names_timer_latches():
    timer = next(block for block in column.BLOCKS if block.name == "z8t_timer")
    nets = {net for device in timer.devices for net in (device.drain, device.gate, device.source)}
    latch = next(block for block in column.BLOCKS if block.name == "z8t_inlatch")
    latch_nets = {net.lower() for device in latch.devices
                  for net in (device.drain, device.gate, device.source)}
    instances = {instance.name for instance in timer.instances}
    for node in column.BUSY_STATE:
        if "." in node:
            instance, net = node.split(".")
            assert instance in instances and net in latch_nets
        else:
            assert node in nets


def test_sizes_take_the_replicas_from_the_cell_and_slice():
    sizes = column.sizes()
    assert sizes["sa_writeback"] == sa.sizes()["writeback"]
    assert sizes["sa_pre"] == sa.sizes()["pre"]
    assert sizes["cell_pg_load"].w == pytest.approx(column.LOAD_ROWS * cell.sizes()["pg"].total_w)


@pytest.mark.parametrize("change, message", [("drop", "missing"), ("add", "unknown")])
def test_column_sizes_must_be_complete(tmp_path, change, message):
    text = sizesmod.SIZES.read_text()
    if change == "drop":
        text = re.sub(r"^rwl_n = .*\n", "", text, flags=re.MULTILINE)
    else:
        text = text.replace("[z8t_column16]\n", "[z8t_column16]\nspare = { w = 0.42, l = 0.15 }\n")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizesmod.SizeError, match=message):
        column.sizes(path)


@pytest.mark.parametrize("name", COLUMN_BENCHES)
def test_bench_drives_no_inner_net(name):
    deck = benches.render(name)
    assert driven_inside(deck) == []
    instances = [line.split()[-1] for line in circuit_lines(deck) if line.lower().startswith("x")]
    assert instances and set(instances) == {column.NAME}


def test_inner_net_check_finds_a_driven_row():
    deck = ("* bad\nvrwl xdut.rwl3 0 0\nvok read 0 {vdd}\nbsae xdut1.sae 0 v=1\nvp pre_b 0 0\n"
            ".control\nif vecmin(v(xdut.rwl3)) lt 1\nend\n.endc\n")
    assert driven_inside(deck) == ["vrwl xdut.rwl3 0 0", "bsae xdut1.sae 0 v=1", "vp pre_b 0 0"]


@pytest.mark.parametrize("name", COLUMN_BENCHES)
def test_initial_conditions_on_cells_or_a_busy_timer(name):
    nodes = initial_nodes(benches.render(name))
    assert nodes
    busy = {f"v(xdut.xtimer.{node})" for node in column.BUSY_STATE}
    others = [node for node in nodes if not CELL_STORAGE.match(node)]
    if name == "column_powerup":
        assert set(others) == busy
    else:
        assert others == []


@pytest.mark.parametrize("name", COLUMN_BENCHES)
def test_inputs_change_a_hold_after_each_edge(name):
    deck = benches.render(name)
    chosen = benches.bench(name)
    assert f".param hold={chosen.values['hold']}" in deck
    assert ".tran " in deck and "{tstop}" in deck
    cycles = int(re.search(r"\.param tstop=\{t0 \+ (\d+)\*period \+ slew\}", deck).group(1))
    for line in deck.splitlines():
        if line.startswith(("vrow", "vread", "vwrite", "vsel", "vdin")):
            times = re.findall(r"\{(t0 \+ \d+\*period \+ hold(?: \+ slew)?)\}", line)
            expected = [f"t0 + {k}*period + hold{tail}" for k in range(cycles) for tail in ("", " + slew")]
            assert times == expected


def test_period_covers_each_supply():
    deck = benches.render("column_write")
    assert ".param period={vdd < 1.5 ? 12n : 5n}" in deck


@pytest.mark.ngspice
def test_reads_need_the_data_and_recover_from_a_busy_start():
    calls = [(benches.run, ("column_read", TT), {"tag": "pytest-inverted", "expect_one": 0}),
             (benches.run, ("column_powerup", TT), {"tag": "pytest"}),
             (benches.run, ("column_powerup", TT), {"tag": "pytest-noreset", "reset": 0})]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(call, *args, **kwargs) for call, args, kwargs in calls]
    with pytest.raises(runner.RunError, match="no figure printed for access_ns"):
        futures[0].result()
    assert futures[1].result()["read_errors"] == 0
    assert futures[2].result()["read_errors"] >= 1


@pytest.mark.ngspice
def test_writeback_timing_and_row_driver_drop():
    write, drop = in_parallel((benches.run, ("column_write", TT), {"tag": "pytest"}),
                              (benches.run, ("rwl_drop", FF_COLD), {"tag": "pytest"}))
    assert write["cell_errors"] == 0
    assert 0 < write["wb_slack_ns"] < 2 and 0 < write["wwl_close_ns"] < 3
    assert write["wb_slack_ns"] == min(write["wb_slack_zero_ns"], write["wb_slack_one_ns"])
    assert 0 < drop["rwl_drop_mv"] <= 0.05 * FF_COLD.vdd * 1000
