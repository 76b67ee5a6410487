"""Batch ngspice runner: one folder, one thread and one process per run."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, ROOT
from .. import kit as kitmod

RUNS = BUILD / "runs"
SPICEINIT = ROOT / ".spiceinit"
NGSPICE = "ngspice"
STEP_LIMIT_SECONDS = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"(^|\s)(error|fatal)\b|could not find a valid modelname|failed!", re.IGNORECASE)
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\w+)\s*$", re.IGNORECASE | re.MULTILINE)

# spec value and the kit's file name for it
NOMINAL = "nominal"
RESCAP = {NOMINAL: "nom", "high": "high", "low": "low"}


class RunError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Path
    figures: dict
    log: str
    extra: dict = field(default_factory=dict)


def parse_figures(text: str, owed, deck: Path) -> dict:
    """Read `name = value` lines; a garbled value or a missing owed figure fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise RunError(f"{deck}: figure line not understood: {line.strip()!r}")
        figures[name] = float(value)
    missing = [name for name in owed if name not in figures]
    if missing:
        raise RunError(f"{deck}: no figure printed for {', '.join(missing)}")
    for name in owed:
        if not math.isfinite(figures[name]):
            raise RunError(f"{deck}: figure {name} is not finite ({figures[name]})")
    return figures


def check_log(text: str, deck: Path):
    for line in text.splitlines():
        if ERROR.search(line):
            raise RunError(f"{deck}: ngspice reported: {line.strip()}")


def rescap_lines(lines: list, res: str = NOMINAL, cap: str = NOMINAL) -> list:
    """Swap an expanded section's resistor and capacitor includes for the high or low ones.

    These files set only the kit's resistor and capacitor devices, as the kit's hh, ll, hl and
    lh sections do; the kit has no rescap file that mixes a typical value with a high or low one.
    """
    for name, value in (("res", res), ("cap", cap)):
        if value not in RESCAP:
            raise RunError(f"{name} must be one of {', '.join(RESCAP)}, not {value!r}")
    if res == cap == NOMINAL:
        return list(lines)
    if NOMINAL in (res, cap):
        raise RunError(f"the kit has no rescap models for res {res} with cap {cap}")
    swaps = {
        f"/parameters_res_{RESCAP[NOMINAL]}.spice": f"/parameters_res_{RESCAP[res]}.spice",
        f"/parameters_cap_{RESCAP[NOMINAL]}.spice": f"/parameters_cap_{RESCAP[cap]}.spice",
        "/res_typical__cap_typical.spice": f"/res_{res}__cap_{cap}.spice",
        "/res_typical__cap_typical__lin.spice": f"/res_{res}__cap_{cap}__lin.spice",
    }
    found = dict.fromkeys(swaps, 0)
    swapped, paths = [], []
    for line in lines:
        for old, new in swaps.items():
            if line.startswith(".include ") and line.endswith(old):
                line = line[:-len(old)] + new
                found[old] += 1
                paths.append(Path(line.split(maxsplit=1)[1]))
                break
        swapped.append(line)
    wrong = [old.lstrip("/") for old, count in found.items() if count != 1]
    if wrong:
        raise RunError(f"section does not include each of {', '.join(wrong)} exactly once")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RunError(f"rescap include {missing[0]} is missing")
    return swapped


def corner_header(deck: str, process: str, vdd: float, temp: float,
                  seed: int | None = None, kit: kitmod.Kit | None = None,
                  expand: bool = True, res: str = NOMINAL, cap: str = NOMINAL) -> str:
    """Set the deck's process section, supply and temperature for one of the project's own runs.

    A Monte Carlo run swaps the plain section for the _mm one and fixes the seed, so that the
    committed decks never name a mismatch section themselves. The section's own lines replace
    the .lib line, because ngspice takes seconds to scan the whole library for one section.
    High or low res and cap swap the section's resistor and capacitor includes.
    """
    kit = kit or kitmod.find()
    matches = LIB_LINE.findall(deck)
    if len(matches) != 1:
        raise RunError(f"deck must carry exactly one .lib line, found {len(matches)}")
    section = kit.section(process, mismatch=seed is not None)
    if expand:
        try:
            lines = kit.section_lines(section)
        except kitmod.KitError as error:
            raise RunError(str(error)) from None
        lines = rescap_lines(lines, res, cap)
        label = section if res == cap == NOMINAL else f"{section}, res {res}, cap {cap}"
        body = "\n".join([f"* models: section {label} of {kit.models}", *lines])
    elif res != NOMINAL or cap != NOMINAL:
        raise RunError("high or low res and cap need the expanded section")
    else:
        body = f".lib {kit.models} {section}"
    deck = LIB_LINE.sub(lambda _match: body, deck, count=1)
    lines = deck.splitlines()
    added = [f".temp {temp:g}", f".param vdd={vdd:g}"]
    if seed is not None:
        added.append(f".option seed={int(seed)}")
    # the title line stays first; the overrides go just before .end so they win over the deck's own
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def run_deck(deck_text: str, folder: Path, owed=(), includes=(), timeout=STEP_LIMIT_SECONDS) -> Result:
    """Write a deck into its own folder, run ngspice there and read the figures it printed."""
    if shutil.which(NGSPICE) is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    for path in includes:
        shutil.copy(path, folder / Path(path).name)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{deck}: ngspice did not finish") from error
    log = done.stdout + done.stderr
    (folder / "run.out").write_text(log)
    if done.returncode != 0:
        raise RunError(f"{deck}: ngspice exited with {done.returncode}")
    check_log(log, deck)
    return Result(deck, parse_figures(done.stdout, owed, deck), log)


def free_memory_gb() -> float:
    with open("/proc/meminfo") as meminfo:
        for line in meminfo:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1024 / 1024
    raise RunError("MemAvailable not found in /proc/meminfo")


def pool_size(memory_gb_per_run: float = 0.3) -> int:
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, int(free_memory_gb() // memory_gb_per_run)))


def run_many(jobs, memory_gb_per_run: float = 0.3) -> list:
    """Run (deck_text, folder, owed) jobs in a pool; the first failure is raised."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=pool_size(memory_gb_per_run)) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]
