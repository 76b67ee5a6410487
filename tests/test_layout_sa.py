import json
import shutil
import subprocess
from collections import Counter, defaultdict

import pytest

from flux_octet import BUILD, ROOT, netlist
from flux_octet.blocks import cell as cell_block
from flux_octet.blocks import sa as block
from flux_octet.blocks.sizes import Size
from flux_octet.layout import cell, magic, route, rules, sa, tiling, write_sa, write_tiles
from flux_octet.layout.cell import LayoutError
from flux_octet.layout.magic import Box, Shape
from flux_octet.layout.strip import Dimensions, Pin

SIZES = block.sizes(ROOT / "tests" / "cases" / "drwb_sa_sizes.toml")
RULES = rules.load()
SWAPPED = {switch: dict(entries) for switch, entries in block.TRUTH_TABLE.items()}
SWAPPED["RS"]["unselected_write"] = "off"


@pytest.fixture(scope="module")
def drawn():
    return sa.drawn(SIZES, RULES)


# tiling

def synthetic(shapes, width=1000, height=1000, labels=()):
    drawn = cell.Drawn(width, height)
    drawn.shapes = [Shape(layer, Box(*box)) for layer, box in shapes]
    drawn.labels = list(labels)
    return drawn


def test_bitline_columns_alone_need_the_metal1_spacing():
    columns = [("metal1", (0, 0, 230, 1000)), ("metal1", (770, 0, 1000, 1000))]
    assert tiling.required_gap(synthetic(columns), RULES) == RULES["met1.2"]


@pytest.mark.parametrize("low, high, expected", [
    (100, 100, "poly.2"),
    (100, 500, "met1.2"),
    (500, 100, "met1.2"),
], ids=["poly level", "poly apart, left low", "poly apart, left high"])
def test_poly_at_both_edges_sets_the_gap_only_where_it_faces(low, high, expected):
    shapes = [("metal1", (0, 0, 230, 1000)), ("metal1", (770, 0, 1000, 1000)),
              ("polysilicon", (0, low, 300, low + 150)), ("polysilicon", (700, high, 1000, high + 150))]
    assert tiling.required_gap(synthetic(shapes), RULES) == RULES[expected]


def test_through_lines_set_no_gap():
    shapes = [("metal1", (0, 0, 230, 1000)), ("metal1", (770, 0, 1000, 1000)),
              ("metal2", (0, 400, 1000, 540))]
    assert tiling.required_gap(synthetic(shapes), RULES) == RULES["met1.2"]


@pytest.mark.parametrize("margin, expected", [(125, 20), (135, 0), (0, 270)])
def test_row_gap_from_diffusion_near_the_edge(margin, expected):
    shapes = [("metal1", (0, 0, 230, 1000)), ("ndiffusion", (400, margin, 700, 500)),
              ("ndiffusion", (400, 600, 700, 1000 - margin))]
    assert tiling.required_row_gap(synthetic(shapes), RULES) == expected


def test_pitch_is_the_cell_width_and_the_gap():
    tile = tiling.default()
    drawn_cell = cell.drawn()
    assert tile.pitch == drawn_cell.width + tile.gap
    assert tile.gap >= RULES["met1.2"]
    assert set(tile.bitlines) == {"RBL", "RBLB", "WBL", "WBLB"}


def test_bridges_carry_wwl_and_rwl_across_the_gap():
    drawn_cell = cell.drawn()
    tile = tiling.default()
    shapes = tiling.bridges(drawn_cell, tile, RULES, 0)
    assert {shape.layer for shape in shapes} == {"metal2", "metal3"}
    for shape in shapes:
        assert shape.box.x0 <= drawn_cell.width and shape.box.x1 >= tile.pitch
        assert shape.box.width >= RULES["m2.1" if shape.layer == "metal2" else "m3.1"]


def test_missing_bitline_label_fails():
    drawn_cell = cell.drawn()
    drawn_cell.labels = [label for label in drawn_cell.labels if label.text != "WBL"]
    with pytest.raises(LayoutError, match="WBL"):
        tiling.bitline_columns(drawn_cell)


def own_signoff(tmp_path, name, cells, only):
    """Run signoff on a configuration of this test's own cells and return its report."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    lines = ['kind = "analog"', 'kit = "sky130"', f'name = "{name}"']
    for cell_name, layout, schematic, ports in cells:
        lines += ["", "[[cell]]", f'name = "{cell_name}"', f'layout = "{layout}"']
        if schematic:
            lines += [f'schematic = "{schematic}"', f'ports = "{ports}"']
    config = tmp_path / f"{name}.toml"
    config.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["signoff", "run", str(config), "--only", only], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    report = ROOT / "build" / "signoff" / name / "report.json"
    if not report.is_file():
        pytest.fail(f"signoff wrote no report: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return json.loads(report.read_text())


@pytest.mark.magic
def test_two_by_two_cells_in_the_tiling_are_drc_clean(tmp_path):
    build = BUILD / "tests" / "tiling"
    _script, _mag, gds = write_tiles(2, 2, build=build, name="z8t_tiles")
    report = own_signoff(tmp_path, "z8t_tiles", [("z8t_tiles", gds.relative_to(ROOT), None, None)], "drc")
    assert report["checks"]["drc"]["status"] == "pass", report["checks"]["drc"]


def test_bitlines_of_neighbouring_columns_never_touch():
    tile = tiling.default()
    shapes, _labels = tiling.array_shapes(2, 2)
    metal1 = [shape.box for shape in shapes if shape.layer == "metal1"]
    left = [box for box in metal1 if box.x1 <= tile.cell_width]
    right = [box for box in metal1 if box.x0 >= tile.pitch]
    assert len(left) + len(right) == len(metal1)
    gap = min(b.x0 - a.x1 for a in left for b in right if a.y0 < b.y1 and b.y0 < a.y1)
    assert gap >= RULES["met1.2"]


# slice geometry

def test_slice_is_exactly_one_pitch_wide(drawn):
    tile = tiling.default()
    box = drawn.bbox(RULES["nsd.5a"])
    assert drawn.width == tile.pitch
    assert (box.x0, box.x1) == (0, tile.pitch)
    assert (box.y0, box.y1) == (0, drawn.height)


def test_bitlines_sit_at_the_cell_columns_and_reach_the_top(drawn):
    tile = tiling.default()
    labels = {label.text: label for label in drawn.labels if label.text in tile.bitlines}
    for name, (x0, x1) in tile.bitlines.items():
        assert (labels[name].box.x0, labels[name].box.x1) == (x0, x1), name
        assert labels[name].layer == "metal1"
        tops = [box for layer, box, net in drawn.shapes
                if layer == "metal1" and net == name and box.y1 == drawn.height]
        assert [(box.x0, box.x1) for box in tops] == [(x0, x1)], name


def test_metal1_meets_the_top_edge_only_as_the_cell_columns(drawn):
    columns = {column.column: column.net for column in sa.landing_columns(cell.drawn())}
    reaching = {(box.x0, box.x1): net for layer, box, net in drawn.shapes
                if layer == "metal1" and box.y1 == drawn.height}
    assert reaching == columns


def test_in_and_inb_are_mirror_images(drawn):
    axis = tiling.default().cell_width
    devices = ("polysilicon", "polycont", "ndcontact", "pdcontact", "locali", "viali")

    def shapes(net, flip):
        found = Counter()
        for layer, box, owner in drawn.shapes:
            if owner == net and layer in devices:
                found[(layer, axis - box.x1, box.y0, axis - box.x0, box.y1) if flip else
                      (layer, box.x0, box.y0, box.x1, box.y1)] += 1
        return found

    assert shapes("IN", False) == shapes("INB", True)
    area = defaultdict(Counter)
    for layer, box, net in drawn.shapes:
        if net in ("IN", "INB"):
            group = "metal3 and metal4" if layer in ("metal3", "metal4") else layer
            area[group][net] += box.width * box.height
    for group, by_net in area.items():
        assert by_net["IN"] == by_net["INB"], group


CELL_SIZES = {"design cell": None, "pull-up fault cell": dict(cell_block.sizes(), pu=Size(1.26, 0.22, 1))}


@pytest.fixture(scope="module", params=list(CELL_SIZES), ids=list(CELL_SIZES))
def at_pitch(request):
    cell_sizes = CELL_SIZES[request.param]
    return sa.drawn(SIZES, RULES, cell_sizes=cell_sizes), tiling.tiling(cell.drawn(cell_sizes, RULES), RULES)


def mirror(box, axis):
    return Box(axis - box.x1, box.y0, axis - box.x0, box.y1)


def shielded_bands(result):
    """y extent of the rings where IN and INB take two tracks between shields."""
    bands = []
    for channel in result.channels:
        if channel.shielded:
            bands.append((channel.y(channel.shielded + route.SHIELD) + result.offset,
                          channel.y(channel.shielded) + result.offset))
    return bands


def test_in_and_inb_mirror_each_other_but_for_their_tracks_in_the_ring(at_pitch):
    result, tile = at_pitch
    bands = shielded_bands(result)
    assert len(bands) == 1

    def crosses(box):
        return any(box.y0 <= high and low <= box.y1 for low, high in bands)

    latch = {net: [(layer, box) for layer, box, owner in result.shapes if owner == net] for net in sa.LATCH}
    outside = {net: Counter((layer, box) for layer, box in shapes if not crosses(box)) for net, shapes in latch.items()}
    assert Counter((layer, mirror(box, tile.cell_width)) for layer, box in outside["IN"].elements()) == \
        outside["INB"]
    area = {net: Counter() for net in sa.LATCH}
    for net, shapes in latch.items():
        for layer, box in shapes:
            if crosses(box):
                area[net][layer] += box.width * box.height
    assert area["IN"] == area["INB"] and area["IN"]["metal2"] > 0


def unmirrored(shapes, axis):
    """Shapes of nets other than IN and INB, within two track pitches of either on the same
    layer, whose mirror image lies in no shape of the same net (of the twin for a twin pair),
    and the count of shapes checked."""
    reach = 2 * Dimensions.from_rules(RULES).track
    latch, by_net = defaultdict(list), defaultdict(list)
    for layer, box, net in shapes:
        by_net[(layer, net)].append(box)
        if net in sa.LATCH:
            latch[layer].append(box)

    def near(layer, box):
        return any(max(other.x0 - box.x1, box.x0 - other.x1, 0) ** 2 +
                   max(other.y0 - box.y1, box.y0 - other.y1, 0) ** 2 < reach ** 2 for other in latch[layer])

    checked, missing = 0, []
    for layer, box, net in shapes:
        if net is None or net in sa.LATCH or box.x0 >= axis or not near(layer, box):
            continue
        image = mirror(Box(box.x0, box.y0, min(box.x1, axis), box.y1), axis)
        checked += 1
        if not any(other.x0 <= image.x0 and image.x1 <= other.x1 and other.y0 <= image.y0 and
                   image.y1 <= other.y1 for other in by_net[(layer, sa.TWIN_NET.get(net, net))]):
            missing.append((layer, net, box))
    return missing, checked


def test_wires_near_the_latch_nodes_have_mirror_images(at_pitch):
    result, tile = at_pitch
    missing, checked = unmirrored(result.shapes, tile.cell_width)
    assert checked > 200
    assert missing == []


def test_a_one_sided_wire_beside_a_latch_node_is_caught(drawn):
    track = next(box for layer, box, net in drawn.shapes if net == "IN" and layer == "metal2")
    stray = ("metal2", Box(track.x0, track.y1 + RULES["m2.2"], track.x0 + 400, track.y1 + RULES["m2.2"] + 300), "OLE")
    far = ("metal2", Box(track.x0, track.y1 + 3000, track.x0 + 400, track.y1 + 3300), "OLE")
    missing, _checked = unmirrored(drawn.shapes + [stray, far], tiling.default().cell_width)
    assert missing == [(stray[0], stray[2], stray[1])]


def test_latch_pair_is_a_cross_quad(drawn):
    rows = {}
    for strip in drawn.strips:
        names = [finger.name for island in strip.islands for finger in island.fingers
                 if finger.name[:2] in ("N0", "N1")]
        if names:
            rows[strip.name] = names
    assert list(rows.values()) == [["N0a", "N1a"], ["N1b", "N0b"]]


def test_every_finger_is_drawn_once_at_its_size(drawn):
    table = netlist.sa_netlist(SIZES)
    expected = Counter()
    for line in table.splitlines():
        if line.startswith("X"):
            words = line.split()
            expected[(words[0][1:], float(words[6][2:]), float(words[7][2:]))] += 1
    found = Counter((name, w / 1000, l / 1000) for name, w, l in drawn.gates)
    assert found == expected
    assert sum(found.values()) == 87


def test_ports_and_inner_nets_are_labelled_on_metal(drawn):
    ports = {label.port: label for label in drawn.labels if label.port is not None}
    assert [ports[index].text for index in sorted(ports)] == list(block.PORTS)
    inner = {label.text: label for label in drawn.labels if label.port is None}
    assert set(inner) == set(block.INNER)
    for label in drawn.labels:
        assert label.layer.startswith("metal")
        on = [box for layer, box, net in drawn.shapes if layer == label.layer and net == label.text
              and box.x0 <= label.box.x0 and label.box.x1 <= box.x1
              and box.y0 <= label.box.y0 and label.box.y1 <= box.y1]
        assert on, label


def test_array_lines_span_the_slice(drawn):
    for net in sa.THROUGH:
        spans = [box for layer, box, owner in drawn.shapes
                 if layer == "metal2" and owner == net and box.x0 == 0 and box.x1 == drawn.width]
        assert spans, net


def gate_nets(result, finger):
    return {pin.net for strip in result.strips for pin in strip.pins if pin.side == "gate" and pin.owner == finger}


def test_decoder_ties_follow_the_truth_table():
    ties = block.decoder_ties(block.TRUTH_TABLE)
    swapped_ties = block.decoder_ties(SWAPPED)
    assert (ties["rs_unselected"], swapped_ties["rs_unselected"]) == ("WRITE", "VSS")
    plain = sa.drawn(SIZES, RULES)
    swapped = sa.drawn(SIZES, RULES, table=SWAPPED)
    for finger in ("RSANB2", "RSAPB2"):
        assert gate_nets(plain, finger) == {"WRITE"}
        assert gate_nets(swapped, finger) == {"VSS"}


@pytest.mark.parametrize("change, message", [
    ({"latch_n0": Size(1.0, 2.0, 2), "latch_n1": Size(1.0, 2.0, 2)}, "do not fit"),
    ({"latch_n0": Size(1.0, 0.5, 3), "latch_n1": Size(1.0, 0.5, 3)}, "even"),
    ({"writeback": Size(1.0, 0.15, 2), "pre": Size(0.84, 0.15, 2)}, "one finger"),
], ids=["latch too long", "odd latch fingers", "folded precharge"])
def test_sizes_that_do_not_fit_the_pitch_fail(change, message):
    with pytest.raises(LayoutError, match=message):
        sa.drawn(dict(SIZES, **change), RULES)


def test_area_model_is_the_drawn_outline(drawn):
    width, height = sa.area_model(SIZES)
    assert (width, height) == (drawn.width / 1000, drawn.height / 1000)
    taller = sa.area_model(dict(SIZES, latch_n0=Size(2.0, 0.5, 2), latch_n1=Size(2.0, 0.5, 2)))
    assert taller[0] == width and taller[1] > height


# Magic and sign-off

@pytest.mark.magic
def test_area_model_matches_what_magic_writes():
    from test_layout import gds_bbox
    build = BUILD / "tests" / "slice"
    _script, _mag, gds = write_sa(SIZES, build=build)
    x0, y0, x1, y1 = gds_bbox(gds)
    assert (x1 - x0, y1 - y0) == pytest.approx(sa.area_model(SIZES), abs=1e-6)


@pytest.mark.magic
def test_swapped_truth_table_changes_layout_and_netlist_alike(tmp_path):
    build = BUILD / "tests" / "swapped"
    _script, _mag, gds = write_sa(SIZES, table=SWAPPED, build=build)
    schematic = build / "netlists" / "drwb_sa.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.sa_netlist(SIZES, table=SWAPPED))
    plain = build / "netlists" / "drwb_sa_plain.spice"
    plain.write_text(netlist.sa_netlist(SIZES))
    ports = " ".join(block.PORTS)
    report = own_signoff(tmp_path, "drwb_sa_swapped",
                         [("drwb_sa", gds.relative_to(ROOT), schematic.relative_to(ROOT), ports)], "lvs")
    assert report["checks"]["lvs"]["status"] == "pass", report["checks"]["lvs"]
    crossed = own_signoff(tmp_path, "drwb_sa_crossed",
                          [("drwb_sa", gds.relative_to(ROOT), plain.relative_to(ROOT), ports)], "lvs")
    assert crossed["checks"]["lvs"]["status"] == "fail", crossed["checks"]["lvs"]


@pytest.mark.magic
def test_slices_abut_each_other_and_the_cells_above(tmp_path):
    tile = tiling.default()
    result = sa.drawn(SIZES, RULES)
    cells, _labels = tiling.array_shapes(2, 2)
    shapes = [Shape(layer, Box(box.x0 + column * tile.pitch, box.y0, box.x1 + column * tile.pitch, box.y1))
              for column in range(2) for layer, box, _net in result.shapes]
    shapes += [Shape(s.layer, Box(s.box.x0, s.box.y0 + result.height, s.box.x1, s.box.y1 + result.height))
               for s in cells]
    build = BUILD / "tests" / "abutment"
    for folder in ("layout", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    script = build / "layout" / "sa_abutment.tcl"
    mag, gds = build / "mag" / "sa_abutment.mag", build / "gds" / "sa_abutment.gds"
    script.write_text(magic.script("sa_abutment", shapes, [], mag.relative_to(ROOT), gds.relative_to(ROOT), "test"))
    magic.run(script, (mag, gds), cwd=ROOT, log=build / "layout" / "sa_abutment.log")
    report = own_signoff(tmp_path, "sa_abutment", [("sa_abutment", gds.relative_to(ROOT), None, None)], "drc")
    assert report["checks"]["drc"]["status"] == "pass", report["checks"]["drc"]


@pytest.mark.magic
def test_slice_at_the_pull_up_fault_pitch_is_drc_and_lvs_clean(tmp_path):
    result = sa.drawn(SIZES, RULES, cell_sizes=CELL_SIZES["pull-up fault cell"])
    build = BUILD / "tests" / "pullup_pitch"
    for folder in ("layout", "mag", "gds", "netlists"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    script = build / "layout" / "drwb_sa.tcl"
    mag, gds = build / "mag" / "drwb_sa.mag", build / "gds" / "drwb_sa.gds"
    shapes = [Shape(layer, box) for layer, box, _net in result.shapes]
    script.write_text(magic.script("drwb_sa", shapes, result.labels, mag.relative_to(ROOT), gds.relative_to(ROOT),
                                   "test"))
    magic.run(script, (mag, gds), cwd=ROOT, log=build / "layout" / "drwb_sa.log")
    schematic = build / "netlists" / "drwb_sa.spice"
    schematic.write_text(netlist.sa_netlist(SIZES))
    report = own_signoff(tmp_path, "drwb_sa_pullup_pitch",
                         [("drwb_sa", gds.relative_to(ROOT), schematic.relative_to(ROOT), " ".join(block.PORTS))],
                         "drc,lvs")
    for check in ("drc", "lvs"):
        assert report["checks"][check]["status"] == "pass", report["checks"][check]


def test_a_narrow_latch_device_keeps_its_own_width():
    narrow = sa.drawn(dict(SIZES, latch_n0=Size(0.8, 0.5, 2)), RULES)
    widths = {name: w for name, w, _l in narrow.gates}
    assert (widths["N0a"], widths["N0b"], widths["N1a"], widths["N1b"]) == (800, 800, 1000, 1000)


# pitch

@pytest.mark.parametrize("pu", [round(0.42 + 0.03 * step, 2) for step in range(29)])
def test_slice_draws_at_every_pitch_up_to_the_pull_up_fault(pu):
    cell_sizes = dict(cell_block.sizes(), pu=Size(pu, 0.22, 1))
    tile = tiling.tiling(cell.drawn(cell_sizes, RULES), RULES)
    result = sa.drawn(SIZES, RULES, cell_sizes=cell_sizes)
    assert (result.width, result.bbox(RULES["nsd.5a"]).x1) == (tile.pitch, tile.pitch)


def test_the_pull_up_fault_widens_the_pitch_by_more_than_a_micron():
    fault = tiling.tiling(cell.drawn(CELL_SIZES["pull-up fault cell"], RULES), RULES)
    assert fault.pitch - tiling.default().pitch >= 1000


@pytest.mark.parametrize("pg, pd, pitch, message", [
    (1.2, 0.9, 7440, None),
    (1.15, 0.85, 7340, "do not fit"),
], ids=["narrowest drawn", "devices too wide"])
def test_narrow_pitches(pg, pd, pitch, message):
    cell_sizes = dict(cell_block.sizes(), pg=Size(pg, 0.15, 1), pd=Size(pd, 0.15, 1))
    assert tiling.tiling(cell.drawn(cell_sizes, RULES), RULES).pitch == pitch
    if message is None:
        assert sa.drawn(SIZES, RULES, cell_sizes=cell_sizes).width == pitch
        return
    with pytest.raises(LayoutError, match=message):
        sa.drawn(SIZES, RULES, cell_sizes=cell_sizes)


# channel router

def channel_with(upper, lower):
    channel = route.Channel(1, pitch=460)
    channel.upper = [Pin(net, x, 0, "gate", net, 260) for net, x in upper]
    channel.lower = [Pin(net, x, -1000, "sd", net, 260) for net, x in lower]
    return channel


@pytest.mark.parametrize("upper, lower, above", [
    ([("A", 0), ("B", 1000)], [("B", 100), ("A", 1100)], None),
    ([("A", 0), ("B", 3000)], [("B", 100), ("A", 5000)], ("A", "B")),
    ([("B", 0), ("A", 3000)], [("A", 100), ("B", 5000)], ("B", "A")),
], ids=["crossed", "A over B", "B over A"])
def test_upper_pins_put_their_net_above(upper, lower, above):
    channel = channel_with(upper, lower)
    spans = route.segments(channel, 7160, 260, 370)
    pairs = route.constraints(channel, 260, 140)
    if above is None:
        with pytest.raises(LayoutError, match="cycle"):
            route.assign(channel, spans, pairs, 140)
        return
    route.assign(channel, spans, pairs, 140)
    assert channel.tracks[above[0]] < channel.tracks[above[1]]


def test_pins_a_stub_apart_set_no_constraint():
    channel = channel_with([("A", 0), ("B", 2000)], [("B", 400), ("A", 2400)])
    assert route.constraints(channel, 260, 140) == set()


def test_runs_of_different_nets_never_share_a_column():
    wanted = {"A": 1000, "B": 1000, "C": 1000}
    with pytest.raises(LayoutError, match="no plan of runs"):
        route.plan_runs([], [("A", 0, 2), ("B", 1, 3), ("C", 2, 4)], [route.Column(1000), route.Column(2000)],
                        wanted, {}, 100)
    runs = route.plan_runs([], [("A", 0, 2), ("B", 1, 3), ("C", 3, 4)], [route.Column(1000), route.Column(2000)],
                           wanted, {}, 100)
    taken = {(run.x, run.layer): [] for run in runs}
    for run in runs:
        taken[(run.x, run.layer)].append(run)
    for same in taken.values():
        for a in same:
            for b in same:
                assert a is b or a.last < b.first or b.last < a.first


def test_twins_take_mirror_columns():
    columns = [route.Column(x) for x in (1000, 2000, 3000)]
    runs = route.plan_runs([], [("IN", 0, 1), ("INB", 0, 1)], columns, {"IN": 3000, "INB": 1000},
                           {"IN": "INB", "INB": "IN"}, 100)
    assert sorted((run.net, run.x) for run in runs) == [("IN", 3000), ("INB", 1000)]


def test_spacing_check_skips_one_net_and_flags_two():
    classes = {"metal2": ["metal2"]}
    near = [("metal2", Box(0, 0, 300, 260), "A"), ("metal2", Box(0, 360, 300, 620), "A")]
    assert route.check_spacing(near, {"metal2": 140}, classes) == []
    near[1] = ("metal2", Box(0, 360, 300, 620), "B")
    assert len(route.check_spacing(near, {"metal2": 140}, classes)) == 1
    near[1] = ("metal2", Box(0, 400, 300, 660), "B")
    assert route.check_spacing(near, {"metal2": 140}, classes) == []


def test_latch_runs_keep_their_side_with_the_twin_at_the_mirror_column():
    columns = [route.Column(x) for x in range(1000, 8000, 1000)]
    runs = route.plan_runs([route.Mirrored("IN", "INB", 0, 2, "R"), route.Mirrored("IN", "INB", 1, 3, "L")],
                           [], columns, {}, {"IN": "INB", "INB": "IN"}, 100)
    # the second run of IN skips the column beside the first run of INB
    placed = sorted((run.net, run.x, run.first) for run in runs)
    assert placed == [("IN", 1000, 1), ("IN", 5000, 0), ("INB", 3000, 0), ("INB", 7000, 1)]


def test_a_run_with_its_own_mirror_image_takes_the_centre_or_a_mirror_pair():
    columns = [route.Column(x) for x in (1000, 2000, 3000)]
    first = route.plan_runs([route.Mirrored("VSS", "VSS", 0, 2)], [], columns, {}, {}, 100)
    assert [(run.net, run.x) for run in first] == [("VSS", 2000)]
    columns = [route.Column(x) for x in (1000, 2000, 3000)]
    columns[1].runs["metal4"].append(route.Trunk("RS_B", 2000, 0, 3, "metal4"))
    columns[1].runs["metal3"].append(route.Trunk("RS_B", 2000, 0, 3, "metal3"))
    pair = route.plan_runs([route.Mirrored("VSS", "VSS", 0, 2)], [], columns, {}, {}, 100)
    assert sorted((run.net, run.x) for run in pair) == [("VSS", 1000), ("VSS", 3000)]


def test_a_plan_that_needs_too_many_trials_fails():
    columns = [route.Column(1000)]
    pieces = [("A", 0, 2), ("B", 1, 3), ("C", 2, 4)]
    with pytest.raises(LayoutError, match="no plan of runs"):
        route.plan_runs([], pieces, columns, {"A": 1000, "B": 1000, "C": 1000}, {}, 100)


@pytest.mark.parametrize("close, free", [(frozenset(), True), (frozenset({(2, 3)}), False)],
                         ids=["channels apart", "channels close"])
def test_runs_of_other_nets_keep_a_channel_apart_across_a_short_strip(close, free):
    column = route.Column(1000, close=close)
    column.runs["metal3"].append(route.Trunk("A", 1000, 0, 2, "metal3"))
    assert column.free("B", 3, 5, "metal3") is free
    assert column.free("A", 3, 5, "metal3")


def test_a_unit_of_rows_takes_consecutive_tracks_and_keeps_others_off():
    channel = route.Channel(4, pitch=460)
    sandwich = route.Unit([[("VSS", 0, 1000)], [("IN", 100, 900)], [("INB", 100, 900)]],
                          [[(0, 1000)]] * 3, (0,))
    beside = route.Unit([[("X", 1200, 1500)]], [[(1200, 1500)]], (1,))
    inside = route.Unit([[("Y", 400, 600)]], [[(400, 600)]], (2,))
    route.assign_units(channel, [sandwich, beside, inside], set(), 140)
    assert [channel.tracks[name] for name in ("VSS", "IN", "INB", "X", "Y")] == [0, 1, 2, 0, 3]
    assert channel.count == 4


def test_units_that_must_lie_above_each_other_fail_as_a_cycle():
    channel = route.Channel(4, pitch=460)
    units = [route.Unit([[("A", 0, 100)]], [[(0, 100)]], (0,)), route.Unit([[("B", 0, 100)]], [[(0, 100)]], (1,))]
    with pytest.raises(LayoutError, match="cycle"):
        route.assign_units(channel, units, {("A", "B"), ("B", "A")}, 140)
