from dataclasses import dataclass
from pathlib import Path

import yaml


GRID = 5
MEASURED = Path(__file__).with_name("measured.yaml")


class SizeError(ValueError):
    pass


def on_grid(value, label):
    """Micrometres to whole nanometres on the 5 nm grid, or SizeError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise SizeError(f"{label} must be a length in um, not {value!r}")
    nanometres = round(value * 1000)
    if abs(nanometres - value * 1000) > 1e-6 or nanometres % GRID:
        raise SizeError(f"{label} = {value} um is off the {GRID} nm grid")
    return nanometres


@dataclass(frozen=True)
class Sizes:
    """Placement dimensions in nm: L_T(1), L_T(2), L_DS, track pitch and Metal1 reach."""
    lt1: int
    lt2: int
    lds: int
    pitch: int
    reach: int
    origin: str = ""

    @classmethod
    def of(cls, lt1, lt2, lds, pitch, reach, origin=""):
        values = [on_grid(v, label) for v, label in
                  ((lt1, "L_T(1)"), (lt2, "L_T(2)"), (lds, "L_DS"), (pitch, "pitch"),
                   (round(reach, 6), "reach"))]
        if values[0] == 0 or values[1] <= values[0] or values[3] == 0:
            raise SizeError("need 0 < L_T(1) < L_T(2) and a pitch above 0")
        return cls(*values, origin)

    @classmethod
    def measured(cls, path=MEASURED):
        path = Path(path)
        if not path.exists():
            raise SizeError(f"{path} is missing; write it with 'ombra measure --write'")
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError as error:
            raise SizeError(f"{path}: not valid YAML ({error})") from None
        if not isinstance(data, dict) or not {"L_T(1)", "L_T(2)", "L_DS", "pitch", "reach"} <= set(data):
            raise SizeError(f"{path}: needs L_T(1), L_T(2), L_DS, pitch and reach")
        return cls.of(data["L_T(1)"], data["L_T(2)"], data["L_DS"], data["pitch"], data["reach"],
                      origin=str(path.name))

    def lt(self, gates):
        """Contact to contact across 'gates' gates with no contact between them."""
        if gates < 1:
            raise SizeError("L_T(i) needs at least one gate")
        return self.lt1 + (gates - 1) * (self.lt2 - self.lt1)

    def describe(self):
        return (f"L_T(1) {self.lt1 / 1000:.3f}  L_T(2) {self.lt2 / 1000:.3f}  "
                f"L_DS {self.lds / 1000:.3f}  pitch {self.pitch / 1000:.3f}  "
                f"reach {self.reach / 1000:.3f} um")
