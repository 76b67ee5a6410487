import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from flux_octet import ROOT
from flux_octet.kit import MIN_W_UM

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIG = tomllib.loads((ROOT / "signoff" / "z8t.toml").read_text())
COPIED = ("flux_octet", "design", "signoff", "Makefile", "pyproject.toml", ".spiceinit")

WIDTHS = """
import json
from flux_octet import netlist
from flux_octet.blocks import cell
from flux_octet.layout import cell as drawn
sizes = cell.sizes()
schematic = [(d.name, sizes[d.role].w) for d in cell.DEVICE_TABLE]
layout = [(name, w) for name, w, _l in drawn.drawn_gates(sizes)]
print(json.dumps({"schematic": schematic, "layout": layout}))
"""


def copy_project(target: Path):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target / name)


def widths(folder: Path) -> dict:
    done = subprocess.run([sys.executable, "-c", WIDTHS], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_every_fault_entry_has_its_patch():
    entries = CONFIG.get("fault", [])
    named = {ROOT / entry["patch"] for entry in entries if "patch" in entry}
    assert named == set(PATCHES)
    for entry in entries:
        assert entry.get("fails"), entry


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_leaves_no_device_under_the_smallest_bin(patch, tmp_path):
    copy_project(tmp_path)
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    drawn = widths(tmp_path)
    for kind in ("schematic", "layout"):
        assert drawn[kind], f"no {kind} devices read"
        for name, width in drawn[kind]:
            assert width >= MIN_W_UM - 1e-9, f"{patch.name}: {kind} {name} is {width} um wide"


def test_width_check_sees_a_narrow_device(tmp_path):
    copy_project(tmp_path)
    sizes = tmp_path / "design" / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("nr = { w = 0.84", "nr = { w = 0.42", 1))
    drawn = widths(tmp_path)
    assert min(w for _n, w in drawn["schematic"]) == pytest.approx(0.42)
