"""Tables of a signoff configuration and of the files that it includes."""

import tomllib

from .wave import MeasureError


def tables(path, keys, seen=()):
    """The arrays of tables named in keys, from the included files first and then from the file itself."""
    if path in seen:
        raise MeasureError("%s includes itself" % path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    found = {key: [] for key in keys}
    for other in included:
        for key, entries in tables(other, keys, seen + (path,)).items():
            found[key] += entries
    for key in keys:
        found[key] += config.get(key, [])
    return found
