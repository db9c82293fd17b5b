"""Generated files, checked against the sources that they were made from."""

import hashlib
import tomllib
from pathlib import Path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def read_made_from(path, command, sources, error):
    """A generated TOML file whose digests name these sources; sources maps key to (file, what)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; {command} writes it")
    for source, _ in sources.values():
        if not Path(source).is_file():
            raise error(f"{source} is missing; make views writes it")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as garbled:
        raise error(f"{path} is garbled: {garbled}") from None
    for key, (source, what) in sources.items():
        if data.get(key) != digest(source):
            raise error(f"{path} was made {what} than {source}; run {command} again")
    return data
