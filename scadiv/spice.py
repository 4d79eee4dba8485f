import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ngspice puts the plot before a name printed from another plot (const.error_ppm)
FIGURE = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    returncode: int
    output: str  # stdout, then stderr

    @property
    def failed(self):
        return self.returncode != 0 or re.search(r"^Error", self.output, re.M) is not None


def kit_folder():
    """The kit's ngspice folder, whose .spiceinit loads the OSDI models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"no .spiceinit in {folder}")
    return folder


def run(folder, text, timeout):
    """text as deck.sp in a fresh folder beside the kit's .spiceinit, run by batch ngspice on one thread; the output is
    kept in run.log. A run that passes timeout seconds raises SpiceError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    return batch(folder, "deck", text, "run.log", timeout)


def batch(folder, name, text, log, timeout=None):
    """text as NAME.sp in the folder, run there by batch ngspice on one thread, its output kept in the folder as log.
    ngspice can't be started, or a run that passes timeout seconds, raises SpiceError."""
    folder = Path(folder)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and the second kept a core spinning, so the
    # line after the title sets one (doc/core.rst, "Solver")
    title, _, body = text.partition("\n")
    (folder / f"{name}.sp").write_text(f"{title}\n.option num_threads=1\n{body}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: timed out after {timeout} s") from error
    except OSError as error:
        raise SpiceError(f"ngspice can't be run: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout + done.stderr)


def figures(output):
    """Every finite 'name = number' line of a run; a later line of the same name wins."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found[name] = number
    return found


def read_columns(path, wanted, error=SpiceError):
    """{column name: values} of a file that wrdata wrote with wr_vecnames, one row a point, the names lowered; lines
    that start with # are notes. Any fault raises error."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as fault:
        raise error(f"cannot read {path}: {fault.strerror if isinstance(fault, OSError) else fault}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if not line.startswith("#")]
    if not numbered:
        raise error(f"{path} is empty")
    names = [name.lower() for name in numbered[0][1].split()]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}, line {number}: not a number in {line.strip()[:60]!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.isfinite(data).all():
        raise error(f"{path} holds a value that is not finite")
    return {name: data[:, names.index(name)] for name in wanted}
