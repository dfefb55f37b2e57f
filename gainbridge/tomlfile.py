# ============================================================================
# tomlfile.py     TOML reading with the project's error messages
# ============================================================================

import tomllib


def load(path, what, error):
    """The table of a TOML file; a missing or unreadable file raises error."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{what} {path} is missing") from None
    except (IsADirectoryError, tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{what} {path} cannot be read: {problem}") from None
