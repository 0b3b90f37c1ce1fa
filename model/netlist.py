# Linear elements of a SPICE subcircuit

import re

from model.params import ModelError

SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))


def number(text, params=None):
    """Value of a SPICE number, with its scale suffix, or of a {param}."""
    token = text.strip().lower()
    if token.startswith("{") and token.endswith("}"):
        name = token[1:-1].strip()
        if params is None or name not in params:
            raise ModelError(f"parameter {name} has no value")
        return params[name]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", token)
    if not match:
        raise ModelError(f"'{text}' is not a number")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    if suffix:
        raise ModelError(f"'{text}' has an unknown scale")
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(text):
    """Global .param values that are plain numbers."""
    values = {}
    for line in logical_lines(text):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                values[name.lower()] = number(value)
    return values


def subcircuit(text, name):
    """Element lines of one subcircuit, and its port names."""
    body = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            body = []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise ModelError(f"no complete subcircuit {name}")


def passives(lines, params=None):
    """Capacitors and resistors, and the kit's MIM capacitors by their size.

    Returns (kind, first net, second net, value) with kind "c" (farads),
    "r" (ohms) or "cap_cmim" (value is (w, l, count) in metres). Other
    instances are left out.
    """
    found = []
    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        settings = {key.lower(): value for key, value in
                    (field.split("=", 1) for field in fields[1:] if "=" in field)}
        plain = [field for field in fields[1:] if "=" not in field]
        if name[0] in "cr":
            if len(plain) < 3:
                raise ModelError(f"{fields[0]} gives no two nets and a value")
            found.append((name[0], plain[0].lower(), plain[1].lower(), number(plain[2], params)))
        elif name[0] == "x" and len(plain) >= 3 and plain[2].lower() == "cap_cmim":
            for key in ("w", "l"):
                if key not in settings:
                    raise ModelError(f"{fields[0]} gives no {key}")
            count = number(settings.get("m", "1"))
            size = (number(settings["w"], params), number(settings["l"], params), count)
            found.append(("cap_cmim", plain[0].lower(), plain[1].lower(), size))
    return found


def nets(lines):
    """Every net that the element lines of one subcircuit reach."""
    found = set()
    for line in lines:
        if line.startswith("."):
            continue
        fields = line.split()
        plain = [field for field in fields[1:] if "=" not in field]
        letter = fields[0][0].lower()
        count = len(plain) - 1 if letter == "x" else {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}.get(letter)
        if count is None or count < 1 or len(plain) < count + 1:
            raise ModelError(f"'{line[:60]}' is no element that the reader knows")
        found.update(field.lower() for field in plain[:count])
    return found
