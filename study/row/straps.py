"""Metal3 straps of a row: widths from a lupgen LEF view, resistance from the Process Specification."""

import re
from pathlib import Path

# METAL3 (SG13G2 Process Specification, section 2.13)
# Sheet resistance in ohm/sq at 27 C and line width delta in um, per corner: slow takes the greatest
# resistance and the narrowest line, fast the least and the widest.
SHEET = {"tt": 0.088, "slow": 0.103, "fast": 0.073}
WIDTH_DELTA = {"tt": -0.016, "slow": -0.056, "fast": 0.024}
TC1 = 3500e-6
T0 = 27.0

# Edge straps are shared with the flipped row beside, which draws as much current from them.
SHARED = ("VCC", "VEE")


class Garbled(ValueError):
    pass


def sheet_resistance(corner, temp):
    if corner not in SHEET:
        raise Garbled("no Metal3 sheet resistance for corner %r" % corner)
    return SHEET[corner] * (1 + TC1 * (temp - T0))


def strap_widths(lef, macro=None):
    """{pin: drawn width in um} of every Metal3 pin rectangle that spans its macro's width."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise Garbled("%s: cannot read (%s)" % (lef, error.strerror))
    macros = re.findall(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.MULTILINE | re.DOTALL)
    if macro is not None:
        macros = [entry for entry in macros if entry[0] == macro]
    if not macros:
        raise Garbled("%s: no MACRO %s" % (lef, macro or ""))
    name, body = macros[0]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
    if not size:
        raise Garbled("%s: MACRO %s has no SIZE" % (lef, name))
    cell_width = float(size.group(1))

    widths = {}
    for pin, pin_body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.MULTILINE | re.DOTALL):
        layer = None
        for line in pin_body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal3":
                try:
                    x1, y1, x2, y2 = (float(word) for word in words[1:5])
                except ValueError:
                    raise Garbled("%s: pin %s has a garbled RECT: %s" % (lef, pin, line.strip()))
                if abs((x2 - x1) - cell_width) < 1e-6:
                    widths[pin] = round(y2 - y1, 6)
    if not widths:
        raise Garbled("%s: MACRO %s has no Metal3 strap" % (lef, name))
    return widths


def current_width(pin, drawn):
    """Width that carries this row's current: half of an edge strap, the whole of an inner one."""
    return drawn / 2 if pin in SHARED else drawn


def resistance(length, width, corner, temp):
    """Ohms of a Metal3 strap of the drawn width over length, both in um."""
    effective = width + WIDTH_DELTA[corner]
    if effective <= 0 or length < 0:
        raise Garbled("strap of %g um by %g um drawn" % (length, width))
    return sheet_resistance(corner, temp) * length / effective
