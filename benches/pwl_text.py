"""Piecewise-linear source text"""


def wrap(name, points, width=90):
    """Lines of an ngspice PWL source, continued with '+' before they pass the width."""
    lines, line = [f"{name} pwl("], "+"
    for point in points:
        if len(line) + len(point) > width:
            lines.append(line)
            line = "+"
        line += " " + point
    lines.append(line + ")")
    return lines
