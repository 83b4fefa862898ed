"""Removing a build step's old outputs before it writes them again."""

from pathlib import Path


class OutputError(Exception):
    pass


def clear(out, paths):
    """Remove paths so that a failed step leaves none of them, and fail where out can't hold them."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise OutputError(f"{out} is a file, not a folder")

    # Go through every path before giving up, so one that can't go takes no others with it.
    failures = []
    for folder in sorted({Path(path).parent for path in paths}):
        if folder.exists() and not folder.is_dir():
            failures.append(f"{folder} is a file, not a folder")
    for path in map(Path, paths):
        if path.parent.exists() and not path.parent.is_dir():
            continue
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            failures.append(f"cannot remove {path}: {error.strerror}")
    if failures:
        raise OutputError("; ".join(failures))

