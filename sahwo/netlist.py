"""Reading one subcircuit of a SPICE netlist, as the benches need it."""


class NetlistError(Exception):
    pass


def read_subckt(path, name):
    """Ports and instance lines of one subcircuit, continuation lines joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports = [field for field in fields[2:] if "=" not in field]
            body = []
            for inner in lines[start + 1:]:
                if inner.lower().startswith(".ends"):
                    return ports, body
                body.append(inner)
            raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    raise NetlistError(f"{path}: no subcircuit {name}")
