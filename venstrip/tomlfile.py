# ============================================================================
# tomlfile.py    design and limits files read with one error class
# ============================================================================

import tomllib


def read(path, error):
    """The TOML file PATH as a dict; ERROR (an exception class) if it cannot be read."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: {problem}") from None
