"""What the posts of signoff's benches share: the run folder, its files and number reading."""

import argparse
import math
import os
import sys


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


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(f"usage: {message}")


def log_main(name, file, measure, doc, argv=None):
    """A post that reads one file of the run folder and prints measure(text)'s figures.

    Any ValueError (usage, an unreadable file, a garbled line) prints one line on stderr and
    returns 1 with no figure printed."""
    ap = _Parser(prog=f"python -m analysis.{name}", description=doc.splitlines()[0])
    ap.add_argument("--dir", default=None, help="the bench's run folder (default $SIGNOFF_DIR)")
    path = file
    try:
        a = ap.parse_args(sys.argv[1:] if argv is None else argv)
        # other lines are skipped, so a stray byte there does not matter; in ours it reads as
        # U+FFFD and fails
        path, text = run_file(a.dir, file, errors="replace")
        figures = measure(text)
    except ValueError as e:
        print(f"{name}: {getattr(e, 'path', path)}: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")
