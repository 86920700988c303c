import tomllib
from dataclasses import dataclass
from pathlib import Path

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
GRID_CORNERS = ((0, 0), (0, 6), (6, 0), (6, 6))
VERILOG_POINT = (1, 1)
TYPICAL = "typ_1p20V_25C"


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(root="."):
    path = Path(root) / "signoff" / "ombra.limits.toml"
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: not valid TOML ({error})") from None
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path} names no corner")
    return found


def library_name(corner):
    return f"ombra_tile_{corner}"
