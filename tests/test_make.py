import os
import subprocess
import sys
from pathlib import Path

import pytest

from sulqa import design, netlist
from sulqa.layout import cells

ROOT = Path(__file__).resolve().parents[1]


def make(*args, env=None, timeout=300):
    # A make started inside `make test` passes its job server down, and a
    # nested make must not pick it up.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(env or {})
    return subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", f"PYTHON={sys.executable}", *args],
                          env=environment, capture_output=True, text=True, timeout=timeout)


def gds_files(build):
    return [build / "gds" / f"{cell}.gds" for cell in cells.CELLS]


def netlists(build):
    return [build / "netlist" / f"{cell}.spice" for cell in netlist.CELLS]


# ordering

@pytest.mark.parametrize("target, needs", [
    ("ringcheck", ["sulqa.layout", "magic"]),
    ("unit", ["sulqa.netlist", "sulqa.layout", "magic", "sulqa.checks.rings"]),
    ("signoff", ["sulqa.netlist", "sulqa.layout", "magic", "sulqa.checks.rings"]),
])
def test_target_builds_what_it_reads(target, needs, tmp_path):
    result = make("-n", target, f"BUILD={tmp_path}")
    assert result.returncode == 0, result.stderr
    for step in needs:
        assert step in result.stdout, f"make {target} does not run {step} first"


def test_ringcheck_runs_after_magic(tmp_path):
    lines = make("-n", "all", f"BUILD={tmp_path}").stdout.splitlines()
    magic = max(index for index, line in enumerate(lines) if "magic" in line)
    rings = next(index for index, line in enumerate(lines) if "sulqa.checks.rings" in line)
    assert magic < rings


def test_parallel_build(tmp_path):
    result = make("-j4", "all", f"BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(path.stat().st_size > 0 for path in gds_files(tmp_path))
    assert all((tmp_path / "netlist" / f"{cell}.spice").is_file() for cell in cells.CELLS)


# a failed build leaves nothing for the next step

@pytest.mark.parametrize("target", ["all", "netlist", "layout"])
def test_failed_build_leaves_no_views(target, tmp_path):
    build = tmp_path / "build"
    assert make("all", f"BUILD={build}").returncode == 0
    assert all(path.is_file() for path in gds_files(build) + netlists(build))

    sizes = tmp_path / "nan.toml"
    sizes.write_text(design.DEFAULT.read_text().replace("pair = { w = 0.42,", "pair = { w = nan,"))
    failed = make(target, f"BUILD={build}", f"SIZES={sizes}")
    assert failed.returncode != 0
    assert "qunit.pair.w" in failed.stderr
    assert [path for path in gds_files(build) + netlists(build) if path.exists()] == []
    assert list((build / "mag").glob("*.mag")) == []

    rings = subprocess.run([sys.executable, "-m", "sulqa.checks.rings", str(build / "gds" / "qunit.gds"),
                            str(build / "layout" / "qunit.rings.json")], cwd=ROOT, capture_output=True, text=True)
    assert rings.returncode == 2


def test_make_knows_every_cell():
    cell_line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CELLS ="))
    assert cell_line.split("=", 1)[1].split() == list(cells.CELLS) == list(netlist.CELLS)


# a wrong kit path

@pytest.mark.parametrize("root", ["", "empty"])
def test_wrong_pdk_root_is_named(root, tmp_path):
    pdk_root = str(tmp_path / root) if root else ""
    if root:
        (tmp_path / root).mkdir()
    result = make("layout", f"BUILD={tmp_path / 'build'}", env={"PDK_ROOT": pdk_root})
    assert result.returncode != 0
    if root:
        assert "no Magic setup file" in result.stderr and pdk_root in result.stderr
    else:
        assert "PDK_ROOT is not set" in result.stderr
    assert "magic wrote no GDS" not in result.stderr
    assert [path for path in gds_files(tmp_path / "build") if path.exists()] == []


def test_magic_log_tail_shown_when_no_gds(tmp_path):
    # a stand-in for Magic that exits cleanly without writing a GDS
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "magic"
    fake.write_text("#!/bin/sh\necho 'stand-in magic: gds write skipped'\nexit 0\n")
    fake.chmod(0o755)
    result = make("layout", f"BUILD={tmp_path / 'build'}", env={"PATH": f"{bin_dir}:{os.environ['PATH']}"})
    assert result.returncode != 0
    assert "magic wrote no GDS for qunit" in result.stderr
    assert "stand-in magic: gds write skipped" in result.stdout + result.stderr
