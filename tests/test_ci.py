# ==============================================================================
# test_ci.py    The CI script's checks of kit and tools
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
RUN   = ROOT / ".ci" / "run"
TOOLS = ("python3", "ngspice", "iverilog", "yosys", "openroad", "sta", "magic", "netgen", "klayout", "signoff")

# The script runs on a PATH of the shell's own commands and stubs, so no
# case reaches the real apt-get, make or signoff.
SHELL_COMMANDS = ("bash", "dirname", "date", "cat", "awk")


def stub_path(folder, tools=TOOLS):
    """A PATH folder with the shell's commands, dpkg, TOOLS and a make that prints its environment."""
    folder.mkdir()
    for command in SHELL_COMMANDS:
        (folder / command).symlink_to(shutil.which(command))
    stubs = {tool: "exit 0" for tool in tools + ("dpkg",)}
    stubs["make"] = 'echo "make $* PDK_ROOT=$PDK_ROOT PDK=$PDK TMPDIR=${TMPDIR:-unset}"'
    for name, body in stubs.items():
        path = folder / name
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
    return folder


def ci(folder, tools=TOOLS, **variables):
    environment = {"PATH": str(stub_path(folder / "bin", tools)), "HOME": str(folder)}
    environment.update(variables)
    return subprocess.run([shutil.which("bash"), str(RUN)], env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_unset_kit_root_fails(tmp_path):
    done = ci(tmp_path, PDK="sky130A")
    assert done.returncode == 1
    assert done.stderr == "ci: PDK_ROOT is not set, so the kit cannot be found\n"


def test_empty_kit_root_fails(tmp_path):
    done = ci(tmp_path, PDK_ROOT="", PDK="sky130A")
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr


def test_unknown_kit_fails(tmp_path, kit_root):
    done = ci(tmp_path, PDK_ROOT=kit_root, PDK="nokit")
    assert done.returncode == 1
    assert done.stderr == f"ci: the kit nokit is not under {kit_root}\n"


def test_unset_kit_name_defaults_to_sky130a(tmp_path):
    done = ci(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode == 1
    assert done.stderr == f"ci: the kit sky130A is not under {tmp_path / 'nokit'}\n"


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing", TOOLS)
def test_missing_tool_fails(missing, tmp_path, kit_root):
    done = ci(tmp_path, tuple(tool for tool in TOOLS if tool != missing), PDK_ROOT=kit_root)
    assert done.returncode == 1
    assert done.stderr == f"ci: {missing} is not on PATH\n"


def test_checks_pass_to_make_with_the_callers_environment(tmp_path, kit_root):
    done = ci(tmp_path, PDK_ROOT=kit_root, TMPDIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == f"make check PDK_ROOT={kit_root} PDK=sky130A TMPDIR={tmp_path}"


def test_no_tmpdir_of_its_own(tmp_path, kit_root):
    done = ci(tmp_path, PDK_ROOT=kit_root)
    assert done.returncode == 0, done.stderr
    assert "TMPDIR=unset" in done.stdout.splitlines()[0]
