# ------------------------------------------------------------------------------
# corners.py   corner table of the sign-off configuration
# ------------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dehyst.sim.runner import models_folder

CONFIG = Path("signoff/dehyst.toml")

# model libraries of the kit, by corner key
MODEL_LIBS = (
    ("cornerMOSlv.lib", "mos", "process"),
    ("cornerMOShv.lib", "mos", "process"),
    ("cornerRES.lib",   "res", "res"),
    ("cornerCAP.lib",   "cap", "cap"),
)


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    lib: tuple = field(default=())

    def header(self, models):
        values = {"process": self.process, "res": self.res, "cap": self.cap}
        lines = [f"* corner {self.name}"]
        for library, prefix, key in MODEL_LIBS:
            lines.append(f".lib {Path(models) / library} {prefix}_{values[key]}")
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"configuration {path} is garbled: {error}") from None


def corner_entries(path, root):
    data = read_toml(path)
    entries = []
    include = data.get("include")
    if include:
        entries += corner_entries(Path(root) / include, root)
    entries += data.get("corner", [])
    return entries


def read_corners(path=CONFIG, root="."):
    """Corners by name, the entries of one name merged over the included files."""
    merged = {}
    for entry in corner_entries(Path(root) / path if not Path(path).is_absolute() else path, root):
        name = entry.get("name")
        if not name:
            raise CornerError(f"a [[corner]] of {path} has no name")
        merged.setdefault(name, {}).update(entry)
    corners = {}
    for name, entry in merged.items():
        try:
            corners[name] = Corner(
                name=name, process=str(entry["process"]), vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), res=str(entry.get("res", "typ")),
                cap=str(entry.get("cap", "typ")), lib=tuple(entry.get("lib", ())))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner {name} of {path} is incomplete or garbled: {error}") from None
    if not corners:
        raise CornerError(f"configuration {path} has no [[corner]]")
    return corners


def signoff_corner(environ=None):
    environ = os.environ if environ is None else environ
    try:
        return Corner(
            name=environ["SIGNOFF_CORNER"], process=environ["SIGNOFF_PROCESS"],
            vdd=float(environ["SIGNOFF_VDD"]), temp=float(environ["SIGNOFF_TEMP"]),
            res=environ.get("SIGNOFF_RES") or "typ", cap=environ.get("SIGNOFF_CAP") or "typ")
    except KeyError as error:
        raise CornerError(f"not inside a signoff bench: {error.args[0]} is not set") from None
    except ValueError as error:
        raise CornerError(f"signoff corner is garbled: {error}") from None


def bench_setup(name, default_folder, folder=None, environ=None):
    """Corner, model header and run folder of a bench run.

    A named corner of the configuration gets its own header in a folder under
    build/. Without a name the run is signoff's, which hands over both.
    """
    environ = os.environ if environ is None else environ
    if name:
        corners = read_corners()
        if name not in corners:
            raise CornerError(f"no corner {name} in the configuration")
        corner = corners[name]
        folder = Path(folder or default_folder.format(corner=corner.name))
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner.spice"
        header.write_text(corner.header(models_folder()))
        return corner, header, folder
    corner = signoff_corner(environ)
    if "SIGNOFF_HEADER" not in environ or not (folder or "SIGNOFF_DIR" in environ):
        raise CornerError("not inside a signoff bench: SIGNOFF_HEADER or SIGNOFF_DIR is not set")
    return corner, Path(environ["SIGNOFF_HEADER"]), Path(folder or environ["SIGNOFF_DIR"])
