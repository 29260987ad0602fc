"""TOML input files"""

import tomllib


def load(path, error, kind):
    """The table in the TOML file at path (a Path), or error saying that it is missing or unreadable."""
    if not path.is_file():
        raise error(f"{path}: no such {kind} file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not a readable TOML file ({failure})") from None
