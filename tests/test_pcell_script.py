import json
import os
import subprocess

import pytest

from scadiv.layout.pcell import SCRIPT, klayout_path

REQUEST = {"device": "ntap1", "params": {"w": "1u", "l": "1u"}, "cell": "tap"}


def run(jobs, tmp_path, **environment):
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()), TMPDIR=str(scratch), **environment)
    command = ["klayout", "-zz", "-rd", f"jobs={jobs}", "-r", str(SCRIPT)]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def test_a_request_is_made(tmp_path):
    jobs = tmp_path / "jobs.json"
    jobs.write_text(json.dumps([dict(REQUEST, out=str(tmp_path / "tap.gds"))]))
    done = run(jobs, tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "tap.gds").stat().st_size > 0


@pytest.mark.parametrize("content, reason", [
    ("not json", "JSONDecodeError"),
    ("[]", "holds no list of PCell requests"),
    (json.dumps([{"device": "ntap1"}]), "holds a malformed PCell request"),
])
def test_a_garbled_jobs_file_fails(tmp_path, content, reason):
    jobs = tmp_path / "jobs.json"
    jobs.write_text(content)
    done = run(jobs, tmp_path)
    assert done.returncode != 0
    assert reason in done.stderr


def test_a_missing_jobs_file_fails(tmp_path):
    done = run(tmp_path / "nojobs.json", tmp_path)
    assert done.returncode != 0
    assert "No such file or directory" in done.stderr


def test_an_unwritable_output_fails(tmp_path):
    jobs = tmp_path / "jobs.json"
    jobs.write_text(json.dumps([dict(REQUEST, out=str(tmp_path / "nofolder" / "tap.gds"))]))
    done = run(jobs, tmp_path)
    assert done.returncode != 0
    assert "Unable to open file" in done.stderr


def test_a_kit_that_fails_to_load_stops_the_script(tmp_path):
    (tmp_path / "scratch" / "ntap1_code_pre.py").mkdir(parents=True)
    jobs = tmp_path / "jobs.json"
    jobs.write_text(json.dumps([dict(REQUEST, out=str(tmp_path / "tap.gds"))]))
    done = run(jobs, tmp_path)
    assert done.returncode != 0
    assert "SG13_dev library was not loaded" in done.stderr
    assert "sg13g2_pycell_lib" in done.stderr
    assert not (tmp_path / "tap.gds").exists()
