"""Sizing of every cell and the channel-level predictions, written to build/sizing.json."""

import json
from pathlib import Path


class SizingError(ValueError):
    pass


def typical(corners):
    for corner in corners:
        if corner.process == "tt" and corner.cap == "typ":
            return corner
    raise SizingError("the corners hold no typical one")


def load(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} does not exist; run the sizing first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not valid JSON ({error})") from None
