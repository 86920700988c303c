import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ..kit import kit_folder

# kit layers by name
KIT = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD.drawing": (14, 0),
    "Via1.drawing": (19, 0),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell.drawing": (31, 0),
    "NWell.pin": (31, 2),
    "NWell.text": (31, 25),
    "nBuLay.drawing": (32, 0),
    "Substrate.text": (40, 25),
    "Via3.drawing": (49, 0),
    "Metal4.drawing": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4.drawing": (66, 0),
    "Metal5.drawing": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1.drawing": (125, 0),
    "TopMetal1.drawing": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2.drawing": (133, 0),
    "TopMetal2.drawing": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "prBoundary.boundary": (189, 4),
}

# the kit's one text datatype
TEXT = KIT["Metal1.text"][1]


class LayerError(RuntimeError):
    pass


def kit_properties():
    return kit_folder() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_properties(path):
    """Each layer of a KLayout layer properties file by name, as (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayerError(f"{path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LayerError(f"{path}: not readable as layer properties ({error})") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name:
            continue
        numbers = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if numbers is None:
            raise LayerError(f"{path}: {name} has the source '{source}', "
                             f"which is no layer/datatype")
        key = (int(numbers.group(1)), int(numbers.group(2)))
        if found.get(name, key) != key:
            raise LayerError(f"{path}: {name} is given twice, as {found[name]} and {key}")
        found[name] = key
    if not found:
        raise LayerError(f"{path}: no named layer in the file")
    return found


def against_kit(table=None, path=None):
    """Every entry of the table that differs from the kit's layer properties, in words."""
    table = KIT if table is None else table
    kit = read_properties(path or kit_properties())
    problems = []
    for name, key in table.items():
        if name not in kit:
            problems.append(f"{name} is not in the kit's layer properties")
        elif kit[name] != key:
            problems.append(f"{name} is {key[0]}/{key[1]} here but {kit[name][0]}/{kit[name][1]} "
                            f"in the kit")
    for name, key in kit.items():
        if name.endswith(".text") and key[1] != TEXT:
            problems.append(f"the kit's {name} is on datatype {key[1]}, not on the text datatype "
                            f"{TEXT}")
    return problems
