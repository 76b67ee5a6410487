import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rawfiles
from flux_octet.spice import raw

DECK = Path(__file__).parent / "cases" / "raw_divider.sp"
VECTORS = ("v(v-sweep)", "v(vdd)", "v(out)", "i(vin)")
SWEEP = np.linspace(0.0, 1.2, 13)


class OwnError(RuntimeError):
    pass


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(DECK, folder / DECK.name)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def damaged(divider, tmp_path, change):
    path = tmp_path / "damaged.raw"
    path.write_bytes(change((divider / "divider.raw").read_bytes()))
    return path


# files that ngspice writes

@pytest.mark.ngspice
def test_ngspice_vectors_are_read_by_name(divider):
    sweep, supply, out, current = raw.read(divider / "divider.raw", ("V(V-SWEEP)", *VECTORS[1:]))
    assert sweep == pytest.approx(SWEEP)
    assert supply == pytest.approx(np.full(13, 1.2))
    assert out == pytest.approx(SWEEP / 2)
    # ngspice counts the current from the source's + node through the source
    assert current == pytest.approx(-SWEEP / 2000, abs=1e-15)


@pytest.mark.ngspice
def test_rawfiles_are_laid_out_as_ngspice_writes_them(divider, tmp_path):
    written = (divider / "divider.raw").read_bytes()
    values = dict(zip(VECTORS, raw.read(divider / "divider.raw", VECTORS)))
    ours = rawfiles.write(tmp_path / "ours.raw", values).read_bytes()
    kept = ("Plotname", "Flags", "No. ", "Variables", "\t", "Binary")

    def header(blob):
        return [line for line in blob.split(b"Binary:\n")[0].decode().splitlines()
                if line.startswith(kept)]

    assert header(ours) == header(written)
    assert ours.split(b"Binary:\n")[1] == written.split(b"Binary:\n")[1]


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [-1, -8 * 4, "data", "header", 20, 0])
def test_truncated_file_fails_naming_it(divider, tmp_path, cut):
    def change(blob):
        if cut == "data":
            return blob[:blob.index(b"Binary:\n") + 8]
        if cut == "header":
            return blob[:blob.index(b"Variables:")]
        return blob[:cut]

    path = damaged(divider, tmp_path, change)
    with pytest.raises(raw.RawError, match="damaged.raw"):
        raw.read(path, VECTORS)


@pytest.mark.ngspice
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 13", b"No. Points: xx"),
    (b"No. Points: 13", b"No. Points: 12"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"Title:", b"\xff\xfe\x00T"),
    (b"Flags: real", b"Flags: complex"),
    (b"Binary:\n", b"Binary:\nxx"),
])
def test_garbled_file_fails_naming_it(divider, tmp_path, old, new):
    path = damaged(divider, tmp_path, lambda blob: blob.replace(old, new, 1))
    assert path.read_bytes() != (divider / "divider.raw").read_bytes()
    with pytest.raises(raw.RawError, match="damaged.raw"):
        raw.read(path, VECTORS)


@pytest.mark.ngspice
def test_ascii_file_fails(divider):
    assert b"Values:" in (divider / "divider_ascii.raw").read_bytes()
    with pytest.raises(raw.RawError, match="divider_ascii.raw: not a binary raw file"):
        raw.read(divider / "divider_ascii.raw", VECTORS)


@pytest.mark.ngspice
def test_missing_vector_fails_naming_the_file(divider):
    with pytest.raises(raw.RawError, match=r"divider.raw: no vector v\(in\)"):
        raw.read(divider / "divider.raw", ("v(v-sweep)", "v(in)"))


# files written here

def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="none.raw: raw file not found"):
        raw.read(tmp_path / "none.raw", VECTORS)


def test_garbage_fails(tmp_path):
    path = tmp_path / "garbage.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(raw.RawError, match="garbage.raw"):
        raw.read(path, VECTORS)


def test_non_finite_vector_fails(tmp_path):
    out = SWEEP / 2
    out[5] = np.nan
    path = rawfiles.write(tmp_path / "nan.raw", {"v(v-sweep)": SWEEP, "v(out)": out})
    assert raw.read(path, ("v(v-sweep)",))[0] == pytest.approx(SWEEP)
    with pytest.raises(raw.RawError, match=r"nan.raw: vector v\(out\) is not finite"):
        raw.read(path, ("v(out)",))


def test_errors_take_the_callers_class(tmp_path):
    path = rawfiles.write(tmp_path / "own.raw", {"v(v-sweep)": SWEEP})
    with pytest.raises(OwnError, match=r"own.raw: no vector v\(out\)"):
        raw.read(path, ("v(out)",), OwnError)
    with pytest.raises(OwnError, match="missing.raw"):
        raw.read(tmp_path / "missing.raw", ("v(out)",), OwnError)
