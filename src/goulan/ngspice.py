"""Batch ngspice on the IHP SG13G2 kit: one run folder a run, one thread a run.

A run writes its deck into its own folder beside a copy of the kit's `.spiceinit`,
runs `ngspice -b` with PDK=ihp-sg13g2 and PDK_ROOT from the machine, and reads the
figures the deck prints as `name = value` lines. A run fails, naming its folder, when
ngspice is missing or crashes, prints an error line, leaves out a figure that the
caller expects or prints one that does not parse; a failed run never yields a value.
`run_jobs` runs a list of decks in a process pool, one ngspice thread a job.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# `name = 1.23e-04`, optionally followed by ngspice's `at=` or `from= to=` words.
_FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(\s+(?:at|from|to)\s*=.*)?\s*$"
)
# Lines ngspice prints on a failure it survives.
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|not found|singular matrix|"
                    r"timestep too small|no such vector|measure .* failed", re.IGNORECASE)


class RunError(RuntimeError):
    """A simulation that did not give its figures."""


@dataclass(frozen=True)
class Corner:
    """Model sections of the kit's corner libraries."""

    hbt: str = "hbt_typ"
    res: str = "res_typ"
    cap: str = "cap_typ"
    mos: str = "mos_tt"

    def header(self) -> str:
        return (f".lib cornerHBT.lib {self.hbt}\n.lib cornerRES.lib {self.res}\n"
                f".lib cornerCAP.lib {self.cap}\n.lib cornerMOSlv.lib {self.mos}\n")


TT = Corner()


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise RunError(f"no {KIT} kit under PDK_ROOT={root}")
    return path


def parse_figures(text: str, expect: list[str] = ()) -> dict[str, float]:
    """The `name = value` figures of ngspice's output; an error line fails, and so does a
    line that starts with an expected figure's name but does not parse."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        if _ERROR.search(line):
            raise RunError(f"ngspice error: {line.strip()}")
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        name = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=", line)
        if name and name.group(1) in expect:
            raise RunError(f"unparsed line: {line.strip()}")
    return figures


def run_deck(deck: str, folder: Path, expect: list[str], timeout_s: int = 600) -> dict[str, float]:
    """Run one deck in `folder` (made anew) and return its figures.

    `expect` names the figures the deck must print; a missing one fails the run.
    The time-out only stops a hung process; it is never a measure of anything.
    """
    root = pdk_root()
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # The kit's .spiceinit, and one ngspice thread: without num_threads ngspice runs two
    # threads that wait on each other, and several runs on as many cores crawl.
    kit_init = (root / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"ngspice timed out in {folder}") from exc
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RunError(f"ngspice exited {proc.returncode} in {folder}")
    try:
        figures = parse_figures(proc.stdout + "\n" + proc.stderr, expect)
    except RunError as exc:
        raise RunError(f"{exc} (run folder {folder})") from exc
    missing = [name for name in expect if name not in figures]
    if missing:
        raise RunError(f"missing {', '.join(missing)} in {folder}")
    return figures


@dataclass(frozen=True)
class Job:
    """One deck to run in its own folder, with the figures it must print."""

    name: str
    deck: str
    expect: list[str]
    folder: Path


def _run(job: Job) -> dict[str, float]:
    return run_deck(job.deck, job.folder, job.expect)


def run_jobs(jobs: list[Job], workers: int | None = None) -> dict[str, dict[str, float]]:
    """Run every job in a process pool of `workers` (default: the cores this process may use), one ngspice
    thread each; print a progress line as each job ends. Any failed job fails the whole,
    after the others have ended, with each failure and its run folder named."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names) or len({job.folder for job in jobs}) != len(jobs):
        raise RunError("jobs must have names and run folders of their own")
    workers = workers or len(os.sched_getaffinity(0)) or 1
    results: dict[str, dict[str, float]] = {}
    failures = []
    with ProcessPoolExecutor(max_workers=min(workers, max(len(jobs), 1))) as pool:
        futures = {pool.submit(_run, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            try:
                results[job.name] = future.result()
                state = "done"
            except RunError as exc:
                failures.append(f"{job.name}: {exc}")
                state = "FAILED"
            print(f"[{done}/{len(jobs)}] {job.name} {state} ({job.folder})", file=sys.stderr,
                  flush=True)
    if failures:
        raise RunError(f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(failures))
    return results


def bench_deck(bench: Path, netlist: Path, corner: Corner = TT, vdd: float = 1.5) -> str:
    """A signoff bench made runnable outside signoff: models, the cell and {vdd} filled in."""
    text = Path(bench).read_text()
    if "{vdd}" not in text:
        raise RunError(f"{bench} has no {{vdd}} supply")
    title, _, body = text.partition("\n")
    return (f"{title}\n{corner.header()}.include {Path(netlist).resolve()}\n"
            + body.replace("{vdd}", repr(vdd)))
