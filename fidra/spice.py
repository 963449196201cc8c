import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# ngspice 45 now and then stops at a PWL breakpoint with "timestep too small"; such a run is repeated with a smaller
# maximum step, at most ATTEMPTS times in all.
ATTEMPTS = 3
STEP_CUT = 0.4
STALLED = re.compile(r"timestep too small", re.I)
FAILURES = re.compile(r"^\s*error|couldn't be loaded|could not be loaded|unknown model type|timestep too small", re.I | re.M)


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"the kit {path} is missing")
    return path


def spiceinit(folder):
    """Writes the run folder's own .spiceinit, which loads the kit's OSDI models by full path."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"the kit's OSDI model {osdi / name} is missing")
        lines.append(f"osdi '{osdi / name}'")

    # ngspice starts OpenMP threads of its own whatever OMP_NUM_THREADS says, and where runs share few cores their
    # spinning made a 2 s run take over 100 s, so each run keeps to one thread.
    lines.append("set num_threads=1")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment():
    # This machine may set PDK to another kit, whose .spiceinit would load no PSP model.
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def problems(log, tolerated=None):
    return [line.strip() for line in log.splitlines() if FAILURES.search(line) and not (tolerated and tolerated.search(line))]


def run(deck, folder, name, tolerated=None):
    """Runs one ngspice deck in batch mode in its own folder and returns the log; any error fails the run, but for
    lines that match `tolerated`, which the caller judges itself."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder, env=environment(),
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    text = log.read_text() if log.is_file() else ""
    found = problems(text + result.stdout + result.stderr, tolerated)
    if result.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}.sp: {detail}")
    return text


# WORKERS

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def each(work, pieces, count):
    """Runs work(piece, index) for every piece on count threads, and returns the sum of what they return; the first
    failure stops the rest."""
    with ThreadPoolExecutor(max_workers=count) as pool:
        waiting = [pool.submit(work, piece, index) for index, piece in enumerate(pieces)]
        total = 0
        try:
            for future in as_completed(waiting):
                total += future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return total
