import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "antenna.tcl"
PROBE = ROOT / "tests" / "cases" / "antenna" / "probe.tcl"


def magic(script, folder, **environment):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, **environment)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


def verdict(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("antenna:")]
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    # the strip is 0.5 um wide and met1 0.36 um thick, over a 0.15 by 0.5 um gate, so the
    # sidewall ratio is 2 (L + 0.5) 0.36 / 0.075: 398 at 41 um and 408 at 42 um, against 400
    folder = tmp_path_factory.mktemp("probes")
    paths = {}
    for length in (41, 42):
        path = folder / f"probe_{length}.gds"
        result = magic(PROBE, folder, ARKOS_LENGTH=str(length), ARKOS_OUTPUT=str(path))
        assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
        paths[length] = path
    return paths


def check(path, folder, top="probe"):
    return magic(CHECK, folder, ARKOS_LAYOUT=str(path), ARKOS_TOP=top, ARKOS_SCRATCH=str(folder / "scratch"))


def test_ratio_just_under_limit_passes(probes, tmp_path):
    result = check(probes[41], tmp_path)
    assert result.returncode == 0
    assert verdict(result) == "antenna: PASS probe"


def test_ratio_just_past_limit_fails(probes, tmp_path):
    result = check(probes[42], tmp_path)
    assert result.returncode == 1
    assert verdict(result).startswith("antenna: FAIL probe")


def test_missing_layout_cannot_run(tmp_path):
    result = check(tmp_path / "missing.gds", tmp_path)
    assert result.returncode == 2
    assert "layout file not found" in verdict(result)


@pytest.mark.parametrize("keep", [200, 600], ids=["header_only", "cut_in_a_shape"])
def test_truncated_layout_cannot_run(probes, tmp_path, keep):
    path = tmp_path / "truncated.gds"
    path.write_bytes(probes[42].read_bytes()[:keep])
    result = check(path, tmp_path)
    assert result.returncode == 2
    assert "not a complete GDS stream" in verdict(result)


def test_garbled_layout_cannot_run(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = check(path, tmp_path)
    assert result.returncode == 2


def test_wrong_top_cannot_run(probes, tmp_path):
    result = check(probes[41], tmp_path, top="nosuch")
    assert result.returncode == 2
    assert "top cell nosuch not found" in verdict(result)


def test_unset_layout_cannot_run(tmp_path):
    result = magic(CHECK, tmp_path, ARKOS_LAYOUT="")
    assert result.returncode == 2
    assert "ARKOS_LAYOUT is not set" in verdict(result)
