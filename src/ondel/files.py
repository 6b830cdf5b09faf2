"""Reading the project's own text files."""

from __future__ import annotations

from pathlib import Path


def read_text(path: Path, error: type[Exception]) -> str:
    """A UTF-8 file's text, or error naming the file and what went wrong."""
    try:
        return Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    except UnicodeDecodeError as failure:
        raise error(f"{path}: byte {failure.start} is not UTF-8 text") from None
