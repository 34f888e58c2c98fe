"""File replacement"""

import os
import shutil
from pathlib import Path


def temporary(path):
    """The hidden name beside a file under which it is written before it takes its place."""
    path = Path(path)
    return path.with_name(f".{path.name}.part")


def replace_all(writers):
    """Write each file of {path: write(temporary path)} under its temporary name, then rename every one into
    place, keeping the mode of a file it replaces. Nothing is renamed before every write has succeeded, and no
    temporary file is left behind."""
    parts = {Path(path): (write, temporary(path)) for path, write in writers.items()}
    try:
        for path, (write, part) in parts.items():
            write(part)
            if path.exists():
                shutil.copymode(path, part)
        for path, (_, part) in parts.items():
            os.replace(part, path)
    finally:
        for _, part in parts.values():
            part.unlink(missing_ok=True)


def write_texts(texts):
    """replace_all() for {path: text}."""
    replace_all({path: lambda part, text=text: part.write_text(text) for path, text in texts.items()})
