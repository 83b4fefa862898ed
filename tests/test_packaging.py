import re
import shutil
import subprocess
import sys
import tomllib
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CI = (ROOT / ".ci" / "run").read_text()
REQUIREMENTS = ("requirements.txt", "requirements-test.txt")


def requirements(name):
    lines = (line.strip() for line in (ROOT / name).read_text().splitlines())
    return [line for line in lines if line and not line.startswith("#")]


def package_files(pattern):
    return {path.relative_to(ROOT).as_posix() for path in (ROOT / "sulqa").rglob(pattern)
            if "__pycache__" not in path.parts}


# The wheel is built offline from a copy of the sources, so the clone gets no build/ or egg-info of pip's.
def test_wheel_holds_every_module_and_table(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", *REQUIREMENTS):
        shutil.copy(ROOT / name, source)
    shutil.copytree(ROOT / "sulqa", source / "sulqa", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--no-index",
                             "--disable-pip-version-check", "-w", str(tmp_path / "wheel"), str(source)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    (wheel,) = (tmp_path / "wheel").glob("sulqa-*.whl")
    with zipfile.ZipFile(wheel) as archive:
        names = set(archive.namelist())
        metadata = archive.read(next(name for name in names if name.endswith(".dist-info/METADATA"))).decode()
    modules = package_files("*.py")
    tables = package_files("*.csv")
    assert "sulqa/char/shift.py" in modules and "sulqa/char/tables/ota.csv" in tables
    assert sorted(modules - names) == []
    assert sorted(tables - names) == []
    assert sorted(name for name in names if not name.startswith(("sulqa/", "sulqa-"))) == []

    # the wheel needs what requirements.txt lists, and its test extra what requirements-test.txt lists
    needs = {line.split(":", 1)[1].strip() for line in metadata.splitlines() if line.startswith("Requires-Dist:")}
    expected = set(requirements("requirements.txt"))
    expected |= {f'{line}; extra == "test"' for line in requirements("requirements-test.txt")}
    assert {re.sub(r"\s*;\s*", "; ", need) for need in needs} == expected


def test_pyproject_reads_the_requirement_files():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    dynamic = project["tool"]["setuptools"]["dynamic"]
    assert dynamic["dependencies"] == {"file": ["requirements.txt"]}
    assert dynamic["optional-dependencies"] == {"test": {"file": ["requirements-test.txt"]}}
    assert "dependencies" not in project["project"]


def test_ci_installs_the_dependencies_and_not_the_package():
    installs = [line.strip() for line in CI.splitlines() if "pip install" in line and not line.lstrip().startswith("#")]
    assert installs, ".ci/run installs no Python packages"
    for line in installs:
        words = line.split()
        assert "-e" not in words and "--editable" not in words, line
        assert not any(word.strip("'\"").startswith(".") for word in words), line
    assert all(f"-r {name}" in " ".join(installs) for name in REQUIREMENTS)
