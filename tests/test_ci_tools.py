""".ci/run stops with one line naming a machine tool that is not on PATH."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["ngspice", "klayout", "openvaf", "signoff", "python3"]
# what the script uses before the check
BASICS = ["bash", "date", "dirname"]


def path_without(tmp_path, missing, python="real"):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in BASICS:
        (folder / name).symlink_to(shutil.which(name))
    (folder / "apt-get").write_text("#!/bin/sh\nexit 0\n")
    (folder / "apt-get").chmod(0o755)
    for name in TOOLS:
        if name == missing:
            continue
        if name == "python3" and python == "real":
            (folder / name).symlink_to(shutil.which("python3"))
        else:
            # stub that fails, so that a python3 stub has no venv module
            (folder / name).write_text("#!/bin/sh\nexit 1\n")
            (folder / name).chmod(0o755)
    return str(folder)


def ci(path):
    environment = {"PATH": path, "HOME": ""}
    return subprocess.run(["bash", str(ROOT / ".ci" / "run")], env=environment, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("missing", TOOLS)
def test_missing_tool_is_named(tmp_path, missing):
    done = ci(path_without(tmp_path, missing))
    assert done.returncode == 2
    assert done.stderr.strip() == f".ci/run: {missing} is not on PATH"


def test_python_without_venv(tmp_path):
    done = ci(path_without(tmp_path, None, python="stub"))
    assert done.returncode == 2
    assert done.stderr.strip() == ".ci/run: python3 has no venv module (python3-venv)"
