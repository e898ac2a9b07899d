# Sign-off configurations and run logs

import hashlib
import math
import re
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (.*)$")


def load(path):
    """A configuration with the corners, rows, benches and cells of the files it includes."""
    settings = tomllib.loads(Path(path).read_text())
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else reversed(included):
        inner = load(Path(name))
        for key in ("corner", "spec", "bench", "cell"):
            settings[key] = inner.get(key, []) + settings.get(key, [])
        settings["vars"] = {**inner.get("vars", {}), **settings.get("vars", {})}
    return settings


def drawn(path):
    """Cells that a configuration simulates from their extracted layout, its [vars] as set there."""
    settings = load(path)
    names = {f"${key}": value for key, value in settings.get("vars", {}).items()}
    return [names.get(cell["name"], cell["name"]) for cell in settings.get("cell", []) if cell.get("layout")]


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


def printed(log):
    """Figures that a bench printed as 'name = number' in its log, each a finite number printed once."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{log}: {match[1]} is {match[2]!r}, not a number")
        if match[1] in found:
            raise ValueError(f"{log} prints {match[1]} twice")
        found[match[1]] = value
    if not found:
        raise ValueError(f"{log} holds no figure")
    return found


def replace_block(text, key, body):
    """Text with the part between its <!-- key:begin --> and <!-- key:end --> markers replaced by body."""
    begin, end = f"<!-- {key}:begin -->", f"<!-- {key}:end -->"
    head, found, rest = text.partition(begin)
    _, closed, tail = rest.partition(end)
    if not found or not closed:
        raise ValueError(f"has no {begin} ... {end} block")
    return f"{head}{begin}\n{body}\n{end}{tail}"


def rewrite_block(document, key, body):
    """Replace one generated block of a document on disk."""
    document = Path(document)
    try:
        document.write_text(replace_block(document.read_text(), key, body))
    except ValueError as error:
        raise ValueError(f"{document} {error}") from None
