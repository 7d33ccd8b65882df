class Units:
    """The units and supply of the written libraries, as a header object gives them."""
    time_unit = 1e-12
    current_unit = 1e-3
    capacitance_unit = 1e-15
    voltage = 0.7
    voltage_unit = 1.0


def without_group(text, header):
    """The text with the first group that opens with header cut out, braces balanced."""
    start = text.index(header)
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 1:]
    raise AssertionError(f"{header} does not close")
