# Sign-off configuration reading

import hashlib
import tomllib
from pathlib import Path


def load(path):
    """A configuration with the corners, rows, benches and cells of the files it includes."""
    settings = tomllib.loads(Path(path).read_text())
    included = settings.get("include")
    if included:
        inner = load(Path(included))
        for key in ("corner", "spec", "bench", "cell"):
            settings[key] = inner.get(key, []) + settings.get(key, [])
    return settings


def changed_inputs(inputs):
    """Inputs of a sign-off run, outside build/, whose hash differs from the file now in the tree."""
    if not isinstance(inputs, dict) or not inputs:
        raise ValueError("the run lists no inputs")
    found = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            found.append(name)
    return found
