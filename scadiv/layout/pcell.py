import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).with_name("klayout_pcells.py")


class PCellError(RuntimeError):
    pass


def klayout_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PCellError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not folder.is_dir():
        raise PCellError(f"no klayout folder for ihp-sg13g2 under PDK_ROOT ({folder})")
    return folder


def klayout_output(done):
    text = "\n".join(part.strip() for part in (done.stdout, done.stderr) if part.strip())
    return text[-4000:] if text else "no output"


def cell_name(device, params):
    text = json.dumps([device, sorted(params.items())])
    return f"{device}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


class PCells:
    """SG13_dev devices made by klayout -zz, one GDS each under folder, reused while their parameters are unchanged."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.wanted = {}
        self.cells = {}

    def request(self, device, **params):
        params = {key: str(value) for key, value in params.items()}
        name = cell_name(device, params)
        self.wanted[name] = (device, params)
        return name

    def path(self, name):
        return self.folder / f"{name}.gds"

    def make(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        missing = []
        for name, (device, params) in self.wanted.items():
            record = self.folder / f"{name}.json"
            fresh = self.path(name).exists() and record.exists() and json.loads(record.read_text()) == [device, params]
            if not fresh:
                missing.append({"device": device, "params": params, "cell": name, "out": str(self.path(name))})
        if missing:
            self._run(missing)
            for request in missing:
                (self.folder / f"{request['cell']}.json").write_text(json.dumps([request["device"], request["params"]]))
        return len(missing)

    def _run(self, requests):
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
        with tempfile.TemporaryDirectory(prefix="run-", dir=self.folder) as scratch:
            # the kit writes its preprocessed PCell modules to fixed names in the temporary folder and deletes
            # them after loading, so concurrent klayout runs sharing /tmp lose SG13_dev; each run gets its own
            environment["TMPDIR"] = scratch
            jobs = Path(scratch, "jobs.json")
            jobs.write_text(json.dumps([dict(request, out=str(Path(scratch, Path(request["out"]).name)))
                                        for request in requests]))
            try:
                done = subprocess.run(["klayout", "-zz", "-rd", f"jobs={jobs}", "-r", str(SCRIPT)],
                                      env=environment, capture_output=True, text=True)
            except OSError as error:
                raise PCellError(f"klayout can't be run: {error}") from error
            if done.returncode != 0:
                raise PCellError(f"klayout failed ({done.returncode}): {klayout_output(done)}")

            # a GDS is moved in whole, so a failed or concurrent run never leaves a partial one in the folder
            for request in requests:
                made = Path(scratch, Path(request["out"]).name)
                if not made.exists():
                    raise PCellError(f"klayout wrote no {request['out']}: {klayout_output(done)}")
                os.replace(made, request["out"])

    def cell(self, name):
        """The device as a gdstk cell, read once."""
        if name not in self.cells:
            try:
                library = gdstk.read_gds(str(self.path(name)))
            except OSError as error:
                raise PCellError(f"{self.path(name)} can't be read: {error}") from error
            found = [cell for cell in library.cells if cell.name == name]
            if len(found) != 1:
                raise PCellError(f"{self.path(name)} holds no single cell {name}")
            self.cells[name] = found[0]
        return self.cells[name]
