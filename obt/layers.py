"""Kit layer names and their GDS numbers, read from the kit's KLayout layer properties."""

import re
from functools import lru_cache

from obt.kit import KIT_NAME, KitError, klayout_tech

DRAWN = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2"]


@lru_cache(maxsize=None)
def table(kit=KIT_NAME):
    path = klayout_tech(kit) / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties missing: {path}")
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            found[name] = (int(match.group(1)), int(match.group(2)))
    return found


def gds(name, purpose="drawing", kit=KIT_NAME):
    key = f"{name}.{purpose}"
    try:
        return table(kit)[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's layer properties") from None
