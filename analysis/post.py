"""What the posts of signoff's benches share: the run folder, its files and number reading."""

import math
import os


def number(text, where, error=ValueError):
    """A finite number from text, or `error` naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: not finite: {text!r}")
    return value


def run_file(folder, name, errors="strict"):
    """(path, text) of the file `name` in the run folder: `folder` if given, else $SIGNOFF_DIR.

    No folder, or a file that can't be read, is a ValueError; the path is then `name`, or the
    path tried. errors: how bytes that are not UTF-8 are read (open's errors=)."""
    folder = folder if folder else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise RunFileError(name, "no --dir and no SIGNOFF_DIR")
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="utf-8", errors=errors) as f:
            return path, f.read()
    except OSError as e:
        raise RunFileError(path, f"cannot read: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise RunFileError(path, f"not UTF-8: {e.reason}") from None


class RunFileError(ValueError):
    """A run file that can't be read; .path is the path tried."""

    def __init__(self, path, what):
        super().__init__(what)
        self.path = path
