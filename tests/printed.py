# ----------------------------------------------------------------------------
# printed.py    Figures printed as name = value lines
# ----------------------------------------------------------------------------


def figures(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = value
    return values
