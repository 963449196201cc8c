import tomllib
from dataclasses import dataclass
from pathlib import Path

from fidra.spice import kit_root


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

    def header(self):
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        sections = [("cornerMOSlv.lib", f"mos_{self.process}"), ("cornerRES.lib", f"res_{self.res}"), ("cornerCAP.lib", f"cap_{self.cap}")]
        lines = [f"* {self.name}"]
        for library, section in sections:
            if not (models / library).is_file():
                raise CornerError(f"the kit's model library {models / library} is missing")
            lines.append(f".lib {models / library} {section}")
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}", ""]
        return "\n".join(lines)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"the limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: a corner needs name, process, vdd and temp") from None
    if not found:
        raise CornerError(f"{path} names no corner")
    return found
