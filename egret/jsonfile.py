# ---------------------------------------------------------------------------
# jsonfile.py  JSON inputs read strictly
# ---------------------------------------------------------------------------

import json
from pathlib import Path

from egret.errors import EgretError
from egret.paths import shown


def read_object(path, what, keys=()):
    """The object held by a JSON file, with a text value at each of keys; anything else fails naming what."""
    path = Path(path)
    where = shown(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise EgretError(f"{what} missing: {where}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EgretError(f"cannot read {what} {where}: {error}") from None
    except json.JSONDecodeError as error:
        raise EgretError(f"{what} {where} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise EgretError(f"{what} {where} does not hold an object")
    for key in keys:
        if not isinstance(data.get(key), str):
            raise EgretError(f"{what} {where} has no {key}")
    return data
