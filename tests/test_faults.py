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


def narrow_devices(folder: Path) -> list:
    """Devices of a project copy below the smallest model bin, or why they cannot be read."""
    done = subprocess.run([sys.executable, "-c", WIDTHS], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        return [f"sizes not readable: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else done.returncode}"]
    drawn = json.loads(done.stdout)
    found = []
    for kind in ("schematic", "layout"):
        if not drawn[kind]:
            found.append(f"no {kind} devices read")
        found += [f"{kind} {name} is {width} um wide" for name, width in drawn[kind]
                  if width < MIN_W_UM - 1e-9]
    return found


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
    assert narrow_devices(tmp_path) == [], patch.name


@pytest.mark.parametrize("width, flagged", [("0.42", False), ("0.415", True)])
def test_width_check_at_the_smallest_bin(tmp_path, width, flagged):
    copy_project(tmp_path)
    sizes = tmp_path / "design" / "sizes.toml"
    text = sizes.read_text()
    start = text.index("nr = { w = ") + len("nr = { w = ")
    sizes.write_text(text[:start] + width + text[text.index(",", start):])
    found = narrow_devices(tmp_path)
    assert bool(found) == flagged, found
    if not flagged:
        drawn = widths(tmp_path)
        assert min(w for _n, w in drawn["schematic"]) == pytest.approx(0.42)
