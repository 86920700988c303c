import os
from pathlib import Path

NAME = "ihp-sg13g2"


class KitRootError(RuntimeError):
    pass


def kit_folder(name=NAME):
    """The kit's folder under $PDK_ROOT; every kit file is read from here."""
    root = os.environ.get("PDK_ROOT")
    if root is None:
        raise KitRootError(f"PDK_ROOT is not set; the kit is read from $PDK_ROOT/{name}")
    if not root.strip():
        raise KitRootError(f"PDK_ROOT is empty; the kit is read from $PDK_ROOT/{name}")
    path = Path(root) / name
    if not path.is_dir():
        raise KitRootError(f"PDK_ROOT={root} holds no kit {name}: {path} is not a folder")
    return path
