import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class MatchsliceError(Exception):
    pass


def write_atomic(path, write):
    """Write through a temporary name and rename, so that a run killed half way leaves no partial file.
    write is text, or a function that writes the temporary path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        if callable(write):
            write(temporary)
        else:
            temporary.write_text(write)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
