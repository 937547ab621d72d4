import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "arkos_ota_t"
SCRIPTS = ("common.tcl", "schematic.tcl", "bench.tcl", "netlist.sh", "operating_point.sh")


def pytest_addoption(parser):
    parser.addoption("--built", action="store_true",
                     help="also check what make has built (make test runs this after make)")


def pytest_configure(config):
    config.addinivalue_line("markers", "built: checks files under build/, run with --built after make")


def pytest_collection_modifyitems(config, items):
    if config.getoption("--built"):
        return
    later = pytest.mark.skip(reason="needs the build, run by make test after make (pytest --built)")
    for item in items:
        if "built" in item.keywords:
            item.add_marker(later)


def run(command, cwd, **environment):
    env = dict(os.environ)
    env["HOME"] = str(Path(cwd).parent / "home")
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([str(part) for part in command], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)


def make_project(folder, sizes):
    """A copy of the scripts with one cell, arkos_ota_t, that has the symbol of OTA B and the given sizes.tcl."""
    (folder / "scripts").mkdir(parents=True)
    for name in SCRIPTS:
        shutil.copy2(ROOT / "scripts" / name, folder / "scripts" / name)
    shutil.copy2(ROOT / "xschemrc", folder / "xschemrc")
    cell = folder / "cells" / CELL
    cell.mkdir(parents=True)
    shutil.copy2(ROOT / "cells" / "arkos_ota_b" / "arkos_ota_b.sym", cell / f"{CELL}.sym")
    (cell / "sizes.tcl").write_text(sizes)
    (folder / "benches").mkdir()
    return folder


# each test module gives its own sizes table through its function sizes_text
@pytest.fixture
def project(tmp_path, request):
    return make_project(tmp_path / "project", request.module.sizes_text())
