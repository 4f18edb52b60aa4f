# ---------------------------------------------------------------------------
# ngspice.py  batch ngspice runs with the kit's set-up
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|Timestep too small|"
                   r"simulation\(s\) aborted")


class SpiceError(RuntimeError):
    """ngspice failed, or did not print what was asked for."""


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SpiceError(f"no kit .spiceinit at {path}")
    return path


def run(deck, wanted=(), folder=None, files=()):
    """Run one deck; return its printed 'name = value' figures and the text of files.

    Every name in wanted must be printed with a finite value, and every file
    in files must be written. The run uses one thread. Without a folder the
    run works in a temporary folder, which is removed afterwards.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="mbark-spice-") as name:
            return _run(deck, wanted, pathlib.Path(name), files)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return _run(deck, wanted, folder, files)


def _run(deck, wanted, folder, files):
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            capture_output=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    problems = [name for name in wanted
                if name not in figures or not math.isfinite(figures[name])]
    problems += [name for name in files if not (folder / name).is_file()]
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if ERROR.search(line)]
    if result.returncode != 0 or problems or errors:
        tail = (result.stdout + result.stderr)[-3000:]
        raise SpiceError(f"ngspice exited {result.returncode}, missing {problems[:5]}, "
                         f"error lines {errors[:3]}:\n{tail}")
    return figures, {name: (folder / name).read_text() for name in files}


def every_value(log):
    """Every value printed as 'name = number' in a run's log, in order, by name."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise SpiceError(f"unreadable value in {line.strip()!r}") from None
    return values
