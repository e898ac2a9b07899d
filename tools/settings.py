# Sign-off configuration reading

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
