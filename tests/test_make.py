import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sulqa import design, netlist
from sulqa.layout import cells

ROOT = Path(__file__).resolve().parents[1]


def make(*args, env=None, timeout=300, directory=ROOT):
    # A make started inside `make test` passes its job server down, and a
    # nested make must not pick it up.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(env or {})
    return subprocess.run(["make", "-C", str(directory), "--no-print-directory", f"PYTHON={sys.executable}", *args],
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
    build = [] if target == "signoff" else [f"BUILD={tmp_path}"]
    result = make("-n", target, *build)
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
    assert all(path.is_file() for path in netlists(tmp_path))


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
    assert cell_line.split("=", 1)[1].split() == list(cells.CELLS) == list(netlist.CELLS) == list(design.CELLS)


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


def stand_in_magic(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "magic"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    return {"PATH": f"{bin_dir}:{os.environ['PATH']}"}


def test_magic_log_tail_shown_when_no_gds(tmp_path):
    env = stand_in_magic(tmp_path, "echo 'stand-in magic: gds write skipped'\nexit 0\n")
    result = make("layout", f"BUILD={tmp_path / 'build'}", env=env)
    assert result.returncode != 0
    assert "magic wrote no GDS for qunit" in result.stderr
    assert "stand-in magic: gds write skipped" in result.stdout + result.stderr


def test_magic_error_after_writing_leaves_no_gds(tmp_path):
    env = stand_in_magic(tmp_path, "echo 'stand-in magic: error after write'\necho x > ../gds/qunit.gds\nexit 3\n")
    result = make("layout", f"BUILD={tmp_path / 'build'}", env=env)
    assert result.returncode != 0
    assert "stand-in magic: error after write" in result.stderr
    assert [path for path in gds_files(tmp_path / "build") if path.exists()] == []


def test_layout_renders_the_netlists_too(tmp_path):
    result = make("layout", f"BUILD={tmp_path}")
    assert result.returncode == 0, result.stderr
    assert all(path.is_file() for path in gds_files(tmp_path) + netlists(tmp_path))


# build folder and sizing file

@pytest.mark.parametrize("target", ["signoff", "test", "loadtime", "compression", "tables", "char-cells",
                                    "char-transient"])
@pytest.mark.parametrize("setting", ["BUILD=elsewhere", "SIZES=tests/cases/sizing.toml"])
def test_readers_of_build_refuse_other_settings(target, setting):
    result = make("-n", target, setting)
    assert result.returncode != 0
    assert "without BUILD or SIZES" in result.stderr
    assert "signoff run" not in result.stdout


def phony_targets():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith(".PHONY:"))
    return line.split(":", 1)[1].split()


@pytest.mark.parametrize("target", sorted(set(phony_targets()) - {"clean", "clean-views"}))
def test_every_target_takes_or_refuses_another_sizing_file(target):
    result = make("-n", target, "SIZES=tests/cases/sizing.toml")
    if result.returncode == 0:
        assert "tests/cases/sizing.toml" in result.stdout, f"make {target} ignores SIZES"
    else:
        assert "without BUILD or SIZES" in result.stderr


def test_build_from_the_environment_is_ignored():
    result = make("-n", "clean", env={"BUILD": "/nokit_build"})
    assert result.returncode == 0
    assert result.stdout.strip() == "rm -rf build"


def test_empty_build_refused():
    result = make("-n", "netlist", "BUILD=")
    assert result.returncode != 0 and "BUILD is empty" in result.stderr


# kit paths that need care

def test_relative_pdk_root(tmp_path):
    relative = os.path.relpath(os.environ["PDK_ROOT"], ROOT)
    assert not os.path.isabs(relative)
    result = make("layout", f"BUILD={tmp_path}", env={"PDK_ROOT": relative})
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(path.stat().st_size > 0 for path in gds_files(tmp_path))


def test_pdk_root_with_a_space(tmp_path):
    root = tmp_path / "kit root"
    root.mkdir()
    (root / "sky130A").symlink_to(Path(os.environ["PDK_ROOT"]) / "sky130A")
    result = make("layout", f"BUILD={tmp_path / 'build'}", env={"PDK_ROOT": str(root)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(path.stat().st_size > 0 for path in gds_files(tmp_path / "build"))


# make's own status for the analysis

def test_make_analysis_exits_2_and_names_the_status(tmp_path):
    # a copy whose area limit no layout meets, so exactly one budget fails
    copy = tmp_path / "clone"
    for name in ("sulqa", "design", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy)
    budgets = copy / "sulqa" / "analysis" / "budgets.py"
    text = budgets.read_text()
    assert text.count('"area_um2": 50000.0,') == 1
    budgets.write_text(text.replace('"area_um2": 50000.0,', '"area_um2": 1.0,'))

    direct = subprocess.run([sys.executable, "-m", "sulqa.analysis"], cwd=copy, capture_output=True, text=True,
                            timeout=300)
    assert direct.returncode == 1, direct.stderr
    assert "1 failed" in direct.stdout

    failed = make("analysis", directory=copy)
    assert failed.returncode == 2
    assert failed.stderr.rstrip().endswith("analysis] Error 1")

    refused = make("analysis", f"SIZES={tmp_path / 'missing.toml'}")
    assert refused.returncode == 2
    assert refused.stderr.rstrip().endswith("analysis] Error 2")

    readme = " ".join((ROOT / "README.md").read_text().split())
    assert "`python3 -m sulqa.analysis` exits 1 if a budget fails and 2 if an input is missing or garbled" in readme
    assert "`make analysis` exits 2 in both cases" in readme
    assert "`analysis] Error 1` for a failed budget, `analysis] Error 2` for a bad input" in readme
