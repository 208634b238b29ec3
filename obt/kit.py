"""Paths into the IHP SG13G2 kit."""

import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT_NAME):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root}")
    return root


def klayout_tech(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout"
