from pathlib import Path

import pytest

from flux_octet.spice import runner

DECK = """* runner check
.lib {models} tt
.param vdd=1.8
vdd vdd 0 {{vdd}}
r1 vdd mid 1k
r2 mid 0 3k
.control
op
let mid_mv = v(mid) * 1000
echo "mid_mv = $&mid_mv"
.endc
.end
"""


def deck():
    from flux_octet import kit
    return DECK.format(models=kit.find().models)


def test_parse_figures_reads_lines():
    figures = runner.parse_figures("trip_mv = 333.5\nnoise line\nflipped = 0\n", ["trip_mv", "flipped"], Path("x.sp"))
    assert figures == {"trip_mv": 333.5, "flipped": 0.0}


def test_missing_figure_fails():
    with pytest.raises(runner.RunError, match="x.sp: no figure printed for flipped"):
        runner.parse_figures("trip_mv = 333.5\n", ["trip_mv", "flipped"], Path("x.sp"))


@pytest.mark.parametrize("line", ["trip_mv = ", "trip_mv = nan", "trip_mv = 3.3e-1V", "trip_mv = failed"])
def test_garbled_figure_fails(line):
    with pytest.raises(runner.RunError):
        runner.parse_figures(line + "\n", ["trip_mv"], Path("x.sp"))


def test_error_line_fails():
    with pytest.raises(runner.RunError, match="could not find a valid modelname"):
        runner.check_log("Error on line 12: could not find a valid modelname\n", Path("x.sp"))
    with pytest.raises(runner.RunError):
        runner.check_log(" meas dc trip when v(q)=v(qb) failed!\n", Path("x.sp"))


def test_corner_header_sets_point():
    text = runner.corner_header(deck(), "fs", 1.2, -40, expand=False)
    assert ".lib " in text and text.count(".lib ") == 1
    assert " fs\n" in text
    assert text.rstrip().endswith(".end")
    assert ".temp -40\n.param vdd=1.2\n.end" in text


def test_corner_header_mismatch_section():
    text = runner.corner_header(deck(), "ff", 1.95, 125, seed=7, expand=False)
    assert " ff_mm\n" in text
    assert ".option seed=7" in text


def test_corner_header_expands_the_section():
    text = runner.corner_header(deck(), "fs", 1.2, -40)
    assert not runner.LIB_LINE.findall(text)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert any(path.endswith("parameters_fet_fs.spice") for path in includes)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert ".param MC_MM_SWITCH=0" in text
    mismatch = runner.corner_header(deck(), "fs", 1.2, -40, seed=7)
    assert ".param MC_MM_SWITCH=1" in mismatch and ".option seed=7" in mismatch


def fake_library(tmp_path, body):
    (tmp_path / "models.spice").write_text("* models\n")
    library = tmp_path / "lib.spice"
    library.write_text(body)
    return library


def test_section_expansion_resolves_paths(tmp_path):
    from flux_octet import kit
    library = fake_library(tmp_path, ".lib tt\n.param a=1\n* note\n.include models.spice\n.endl tt\n")
    assert kit.expand_section(library, "tt") == [".param a=1", f".include {tmp_path / 'models.spice'}"]


@pytest.mark.parametrize("body, message", [
    (".lib ff\n.include models.spice\n.endl ff\n", "no section tt"),
    (".lib tt\n.include models.spice\n", "no .endl"),
    (".lib tt\n.include missing.spice\n.endl tt\n", "missing"),
    (".lib tt\n.param a=1\n.endl tt\n", "includes no model file"),
    (".lib tt\n.include models.spice\n.option garbled\n.endl tt\n", "does not expand"),
])
def test_section_expansion_fails_on_a_bad_library(tmp_path, body, message):
    from flux_octet import kit
    with pytest.raises(kit.KitError, match=message):
        kit.expand_section(fake_library(tmp_path, body), "tt")


def test_section_expansion_needs_the_library(tmp_path):
    from flux_octet import kit
    with pytest.raises(kit.KitError, match="not found"):
        kit.expand_section(tmp_path / "none.spice", "tt")


def test_corner_header_needs_one_lib_line():
    with pytest.raises(runner.RunError, match="exactly one .lib"):
        runner.corner_header(deck().replace(".lib", "* .lib"), "tt", 1.8, 27)


@pytest.mark.ngspice
def test_run_deck_divider(tmp_path):
    result = runner.run_deck(runner.corner_header(deck(), "tt", 1.2, 27), tmp_path / "run", owed=["mid_mv"])
    assert result.figures["mid_mv"] == pytest.approx(900.0, rel=1e-6)
    assert (tmp_path / "run" / ".spiceinit").is_file()


@pytest.mark.ngspice
def test_run_deck_error_names_deck(tmp_path):
    broken = deck().replace("r2 mid 0 3k", "r2 mid 0 3k\nxbad mid 0 nosuchmodel")
    with pytest.raises(runner.RunError, match="deck.sp"):
        runner.run_deck(broken, tmp_path / "run", owed=["mid_mv"])


def test_pool_size_is_bounded(monkeypatch):
    monkeypatch.setattr(runner, "free_memory_gb", lambda: 0.5)
    assert runner.pool_size(0.3) == 1
    monkeypatch.setattr(runner, "free_memory_gb", lambda: 0.1)
    assert runner.pool_size(0.3) == 1


# resistor and capacitor corners

RESCAP_DECK = """* rescap check
.lib {models} tt
vsource top 0 1
r1 top 0 sky130_fd_pr__res_generic_m1 w=1 l=1000
.control
op
let r_ohm = 1 / abs(i(vsource))
echo "r_ohm = $&r_ohm"
.endc
.end
"""


def includes(text):
    return [Path(line.split()[1]).name for line in text.splitlines() if line.startswith(".include")]


def test_nominal_rescap_keeps_the_section():
    plain = runner.corner_header(deck(), "ff", 1.2, -40)
    assert runner.corner_header(deck(), "ff", 1.2, -40, res="nominal", cap="nominal") == plain
    assert "parameters_res_nom.spice" in includes(plain)
    assert "res_typical__cap_typical__lin.spice" in includes(plain)


@pytest.mark.parametrize("value", ["high", "low"])
def test_rescap_swaps_every_resistor_and_capacitor_include(value):
    text = runner.corner_header(deck(), "ff", 1.2, -40, res=value, cap=value)
    names = includes(text)
    plain = includes(runner.corner_header(deck(), "ff", 1.2, -40))
    assert f"parameters_res_{value}.spice" in names and f"parameters_cap_{value}.spice" in names
    assert f"res_{value}__cap_{value}.spice" in names
    assert f"res_{value}__cap_{value}__lin.spice" in names
    assert not any("_nom." in name or "typical" in name for name in names)
    assert len(names) == len(plain)
    assert "parameters_fet_ff.spice" in names
    assert f"section ff, res {value}, cap {value}" in text


def test_rescap_with_mismatch():
    text = runner.corner_header(deck(), "ss", 1.2, 125, seed=4, res="low", cap="low")
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=4" in text
    assert "parameters_res_low.spice" in includes(text)


@pytest.mark.parametrize("res, cap, message", [
    ("high", "nominal", "no rescap models"),
    ("nominal", "low", "no rescap models"),
    ("hi", "hi", "res must be one of"),
    ("high", "", "cap must be one of"),
])
def test_rescap_without_kit_files_fails(res, cap, message):
    with pytest.raises(runner.RunError, match=message):
        runner.corner_header(deck(), "ff", 1.2, -40, res=res, cap=cap)


def test_rescap_needs_the_expanded_section():
    with pytest.raises(runner.RunError, match="expanded section"):
        runner.corner_header(deck(), "ff", 1.2, -40, expand=False, res="high", cap="high")


def test_rescap_fails_on_a_section_without_its_includes():
    lines = [".include /kit/parameters_fet_tt.spice", ".include /kit/parameters_res_nom.spice"]
    with pytest.raises(runner.RunError, match="exactly once"):
        runner.rescap_lines(lines, "high", "high")


@pytest.mark.ngspice
def test_rescap_moves_a_kit_resistor(tmp_path):
    from flux_octet import kit
    text = RESCAP_DECK.format(models=kit.find().models)
    ohms = {}
    for value in ("low", "nominal", "high"):
        header = runner.corner_header(text, "tt", 1.8, 27, res=value, cap=value)
        ohms[value] = runner.run_deck(header, tmp_path / value, owed=["r_ohm"]).figures["r_ohm"]
    assert ohms["low"] < ohms["nominal"] < ohms["high"]
