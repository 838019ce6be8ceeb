import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_tools(env):
    return subprocess.run(["make", "-s", "tools"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_tools_present():
    assert make_tools(dict(os.environ)).returncode == 0


def test_missing_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = make_tools(env)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stdout


def test_missing_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    done = make_tools(dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert done.returncode != 0
    assert "sky130A not found" in done.stdout


@pytest.mark.parametrize("tool", ["ngspice", "iverilog", "magic", "openroad", "magick", "signoff"])
def test_missing_tool(tmp_path, tool):
    # a PATH that holds every needed tool but one
    for name in ["ngspice", "iverilog", "vvp", "magic", "netgen", "klayout", "yosys", "openroad", "sta", "magick",
                 "signoff", "python3", "make", "sh", "bash"]:
        found = shutil.which(name)
        if found and name != tool:
            (tmp_path / name).symlink_to(found)
    done = make_tools(dict(os.environ, PATH=str(tmp_path)))
    assert done.returncode != 0
    assert f"{tool} not found" in done.stdout
