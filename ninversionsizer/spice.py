"""Values that an ngspice run prints."""

import math
import re


def printed(text, names, source, error=RuntimeError, positive=False):
    """Each named value printed as name = value, exactly once and finite, raised as error if not."""
    pattern = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\s*=(.*)$")
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, text_value = match.group(1), match.group(2).strip()
        try:
            value = float(text_value)
        except ValueError:
            raise error(f"{source}: unparsed line {line.strip()!r}") from None
        if name in values:
            raise error(f"{source}: {name} is printed twice")
        if positive and not (math.isfinite(value) and value > 0):
            raise error(f"{source}: {name} = {text_value} is not a positive value")
        if not math.isfinite(value):
            raise error(f"{source}: {name} = {text_value} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{source}: no value of {', '.join(missing)}")
    return values
