from dataclasses import dataclass
from pathlib import Path

import yaml

from ..place import network
from .template import ARRANGEMENTS


class SourceError(ValueError):
    pass


@dataclass
class CellSource:
    name: str
    kind: str
    function: str
    ports: list
    legs: dict
    order: list
    mode: str
    kit_cell: str
    kit_note: str
    net: object = None
    sites: int = 0
    arrangement: str = "split"

    @property
    def inputs(self):
        return self.net.inputs if self.net else []

    @property
    def widths(self):
        """Drawn device widths: the legs, or twice the legs in a compact cell."""
        scale = 2 if self.arrangement == "compact" else 1
        return {row: round(scale * width, 3) for row, width in self.legs.items()}


def cell_path(name, root="."):
    return Path(root) / "cells" / f"{name}.yaml"


def load(name, root="."):
    path = cell_path(name, root)
    if not path.exists():
        raise SourceError(f"unknown cell '{name}': {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SourceError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise SourceError(f"{path}: expected a mapping of keys")
    return parse(name, data, path)


def _require(data, key, kind, path):
    if key not in data:
        raise SourceError(f"{path}: missing key '{key}'")
    if not isinstance(data[key], kind):
        raise SourceError(f"{path}: '{key}' has the wrong type")
    return data[key]


def parse(name, data, path="<source>"):
    kind = data.get("kind", "gate")
    known = {"kind", "function", "ports", "legs", "order", "mode", "kit", "kit_note", "sites",
             "arrangement"}
    unknown = set(data) - known
    if unknown:
        raise SourceError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    ports = _require(data, "ports", list, path)
    kit_cell = data.get("kit", "")
    kit_note = data.get("kit_note", "")
    if kind in ("tap", "fill"):
        if sorted(ports) != ["VDD", "VNW", "VPW", "VSS"]:
            raise SourceError(f"{path}: a {kind} cell has the ports VDD, VSS, VNW and VPW")
        sites = data.get("sites", 0)
        if kind == "fill" and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
            raise SourceError(f"{path}: sites must be a whole number of sites from 1")
        return CellSource(name, kind, "", ports, {}, None, None, kit_cell, kit_note, None, sites)
    if kind != "gate":
        raise SourceError(f"{path}: unknown kind '{kind}'")
    function = _require(data, "function", str, path)
    legs = _require(data, "legs", dict, path)
    try:
        net = network.build(function)
    except network.ExpressionError as error:
        raise SourceError(f"{path}: function: {error}") from None
    for row in ("n", "p"):
        width = legs.get(row)
        if not isinstance(width, (int, float)) or not 0.15 <= width <= 0.56:
            raise SourceError(f"{path}: legs.{row} must be a width from 0.15 to 0.56 um")
    order = data.get("order")
    if order is not None and (not isinstance(order, list) or sorted(order) != sorted(net.inputs)):
        raise SourceError(f"{path}: order must name each input once: {net.inputs}")
    mode = data.get("mode")
    if mode is not None and mode not in ("W", "WH", "A"):
        raise SourceError(f"{path}: mode must be W, WH or A")
    arrangement = data.get("arrangement", "split")
    if arrangement not in ARRANGEMENTS:
        raise SourceError(f"{path}: arrangement must be {', '.join(ARRANGEMENTS)}")
    expected = set(net.inputs) | {net.output, "VDD", "VSS", "VNW", "VPW"}
    if set(ports) != expected or len(ports) != len(expected):
        raise SourceError(f"{path}: ports must be {sorted(expected)}")
    return CellSource(name, kind, function, ports, legs, order, mode, kit_cell, kit_note, net,
                      arrangement=arrangement)


def names(root="."):
    """Every cell that has a source under cells/."""
    return sorted(path.stem for path in (Path(root) / "cells").glob("*.yaml"))


def unlisted(root=".", config="signoff/ombra.toml"):
    """Cells with a source that signoff's [library] lacks, and listed cells with no source."""
    import tomllib
    path = Path(root) / config
    try:
        listed = tomllib.loads(path.read_text())["library"]["cells"]
    except FileNotFoundError:
        raise SourceError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SourceError(f"{path}: no readable [library] cells ({error})") from None
    sources = names(root)
    problems = [f"{name} has a source in cells/ but is not in {config}"
                for name in sources if name not in listed]
    problems += [f"{name} is in {config} but has no source in cells/"
                 for name in listed if name not in sources]
    return problems
