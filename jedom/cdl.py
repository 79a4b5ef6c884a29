from pathlib import Path


class CdlError(Exception):
    pass


def lines(text):
    """Logical lines, with '+' continuations joined onto the line they continue."""
    joined = []
    for row in text.splitlines():
        if row.startswith("+") and joined:
            joined[-1] += " " + row[1:].strip()
        else:
            joined.append(row.rstrip())
    return joined


def subcircuit(path, name):
    """Ports and body lines of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path} is missing")
    ports, body = None, []
    for row in lines(path.read_text()):
        words = row.split()
        if ports is None:
            if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
                ports = words[2:]
        elif words and words[0].upper() == ".ENDS":
            return ports, body
        else:
            body.append(row)
    if ports is None:
        raise CdlError(f"{path}: no subcircuit {name}")
    raise CdlError(f"{path}: subcircuit {name} has no .ENDS")
