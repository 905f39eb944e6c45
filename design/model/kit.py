"""The kit's models at a corner of the specification, and one ngspice run in its own folder.

The corners are read from signoff/channel.limits.toml. The model lines are the section of the
kit's combined library (the continuous set) that signoff loads for that corner, with the
passive corner (res, cap) swapped in, as signoff does ("fuku-tiles: architecture", section 2).
Each run gets its own folder, one thread, and seed 1.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "channel.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(Exception):
    """A corner, model file or ngspice run that can't serve the model."""


def corners(limits=LIMITS):
    """The corners of the specification, in its order: name, process, vdd, temp, res, cap."""
    table = tomllib.loads(Path(limits).read_text())
    found = []
    for entry in table.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise KitError(f"{limits}: a corner has no {key}")
        found.append({"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                      "temp": float(entry["temp"]), "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")})
    if not found:
        raise KitError(f"{limits}: no corner")
    return found


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry["name"] == name:
            return entry
    raise KitError(f"no corner {name} in {limits}")


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(entry):
    """The model cards of the kit's combined library for one corner (no mismatch)."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise KitError(f"no kit library {library}")
    text = "\n".join(_section(library, entry["process"]))
    if entry["res"] != "typ":
        if "res_nom" not in text:
            raise KitError(f"section {entry['process']} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{entry['res']}").replace("cap_nom", f"cap_{entry['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{entry['res']}__cap_{entry['cap']}")
    return text


def header(entry, seed=1):
    """Models, seed, temperature and vdd of a corner, as lines in front of a deck."""
    return "\n".join([models(entry), f".option seed={seed}", f".temp {entry['temp']:g}",
                      f".param vdd={entry['vdd']:g}"]) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"


def run(deck, folder, name="deck.sp"):
    """Runs one deck in batch mode in its own folder, one thread. Returns stdout.

    A missing ngspice, a non-zero exit or an 'Error' line is a KitError, never a quiet result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise KitError(f"ngspice: {err}") from err
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode != 0 or bad:
        raise KitError(f"ngspice {folder / name}: exit {done.returncode}; " + "; ".join(bad[:3] or ["no error line"]))
    return done.stdout


def figures(text):
    """The `name = number` lines of a run, as a dict. A name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            if match[1] in found:
                raise KitError(f"{match[1]} printed twice")
            found[match[1]] = float(match[2])
    return found
