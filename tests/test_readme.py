import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
CI = (ROOT / ".ci" / "run").read_text()


def fresh_machine_commands():
    section = README.split("## On a fresh machine", 1)[1].split("\n## ", 1)[0]
    return [line.strip().split("  #")[0].strip() for line in section.splitlines() if line.startswith("    ")]


def requirement_files(command):
    words = command.split()
    return [words[index + 1] for index, word in enumerate(words[:-1]) if word == "-r"]


def test_fresh_machine_installs_what_ci_installs():
    installs = [command for command in fresh_machine_commands() if "pip install" in command]
    assert len(installs) == 1, "the README gives no pip install command, or more than one"
    ci = [line for line in CI.splitlines() if "pip install" in line and not line.lstrip().startswith("#")]
    assert len(ci) == 1
    assert requirement_files(installs[0]) == requirement_files(ci[0]) == ["requirements.txt", "requirements-test.txt"]
    assert all((ROOT / name).is_file() for name in requirement_files(installs[0]))
    assert "-e" not in installs[0].split()


def test_fresh_machine_runs_make_then_make_test_after_the_install():
    commands = fresh_machine_commands()
    assert [command.split()[:2] for command in commands] == [["python3", "-m"], ["make"], ["make", "test"]]


def test_fresh_machine_make_targets_exist():
    targets = [command.split()[1] if len(command.split()) > 1 else "all"
               for command in fresh_machine_commands() if command.startswith("make")]
    assert {"all", "test"} <= set(targets)
    for target in targets:
        result = subprocess.run(["make", "-C", str(ROOT), "-n", target], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


def test_the_lock_beside_the_clone_is_named():
    assert "../shared" in README
    assert "../shared/lock" in README and "signoff lock" in README


def test_open_verdict_exit_is_stated():
    sentence = next(line for line in README.splitlines() if "SIGNOFF OPEN" in line and "make test" in line)
    assert "exit" in sentence and "0" in sentence
