"""Reading the sizing file that every later stage starts from."""

import json
import os
from pathlib import Path

DEVICE_KEYS = ("name", "model", "drain", "gate", "source", "bulk", "w_um", "l_um", "ng")


class SizingFileError(RuntimeError):
    pass


def read_json(path, keys, error=SizingFileError):
    """A JSON object that an earlier stage wrote, with the given top-level keys; raises error otherwise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"sizing file {path} is missing: run 'make size' first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as reason:
        raise error(f"sizing file {path} is not valid JSON: {reason}") from None
    if not isinstance(data, dict):
        raise error(f"sizing file {path} holds no object")
    for key in keys:
        if key not in data:
            raise error(f"sizing file {path} has no '{key}'")
    return data


def read(path, error=SizingFileError):
    """The sizing as a dict, with every key that the netlister and the tiler need; raises error otherwise."""
    sizing = read_json(path, ("cell", "ports", "devices"), error)
    for device in sizing["devices"]:
        missing = [key for key in DEVICE_KEYS if key not in device]
        if missing:
            raise error(f"device {device.get('name', '?')} in {path} has no {', '.join(missing)}")
    return sizing


def write_json(data, output, indent=1):
    """Writes the file whole or not at all, because a make rule may read it as soon as it exists."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=indent) + "\n")
    os.replace(temporary, output)
    return output
