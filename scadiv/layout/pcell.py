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
        with tempfile.NamedTemporaryFile("w", suffix=".json", dir=self.folder, delete=False) as handle:
            json.dump(requests, handle)
        try:
            done = subprocess.run(["klayout", "-zz", "-rd", f"jobs={handle.name}", "-r", str(SCRIPT)],
                                  env=environment, capture_output=True, text=True)
        finally:
            os.unlink(handle.name)
        if done.returncode != 0:
            raise PCellError(f"klayout failed ({done.returncode}): {(done.stderr or done.stdout).strip()[-2000:]}")
        for request in requests:
            if not Path(request["out"]).exists():
                raise PCellError(f"klayout wrote no {request['out']}")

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
