"""Removing a build step's old outputs before it writes them again."""

from pathlib import Path


class OutputError(Exception):
    pass


def clear(out, paths):
    """Check that out can hold folders, and remove paths so that a failed step leaves none of them."""
    out = Path(out)
    for folder in [out] + sorted({Path(path).parent for path in paths}):
        if folder.exists() and not folder.is_dir():
            raise OutputError(f"{folder} is a file, not a folder")
    # Try every path before giving up, so one that can't go takes no others with it.
    failures = []
    for path in paths:
        try:
            Path(path).unlink(missing_ok=True)
        except OSError as error:
            failures.append(f"cannot remove {path}: {error.strerror}")
    if failures:
        raise OutputError("; ".join(failures))


def folder(path):
    try:
        Path(path).mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"cannot make the folder {path}: {error.strerror}") from None
