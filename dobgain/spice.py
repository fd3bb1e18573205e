"""SPICE netlist text"""


def joined(lines):
    """The lines with SPICE continuation lines joined to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out
