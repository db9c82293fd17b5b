"""xschem symbol of a block from its pins and their directions."""

from pathlib import Path

from .devices import DescriptionError

XSCHEM_VERSION = "3.4.7"
FILE_VERSION = "1.2"

PIN_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}
RAILS = {"VDD": "top", "VSS": "bottom"}

# Drawing, in xschem units and text sizes, as its own symbols are drawn
PITCH = 20
STUB = 20
PIN_HALF = 2.5
MARGIN = 5
LABEL_SIZE = 0.2
TITLE_SIZE = 0.3
# width of a character of text size 1, as xschem's own symbol generator takes it
CHARACTER = 30


def braced(text):
    """Text of an xschem {...} field, which takes braces and backslashes escaped."""
    return "".join("\\" + char if char in "\\{}" else char for char in text)


def sides(block, roles):
    """Pins of each side of the box, in the block's order."""
    missing = [pin for pin in block.pins if pin not in roles]
    if missing:
        raise DescriptionError(f"{block.name}: pins {', '.join(missing)} have no direction")
    stray = [pin for pin in roles if pin not in block.pins]
    if stray:
        raise DescriptionError(
            f"{block.name}: {', '.join(stray)} have a direction but are not pins of the block")

    placed = {"left": [], "right": [], "top": [], "bottom": []}
    for pin in block.pins:
        direction = roles[pin][0]
        if direction not in PIN_DIRECTIONS:
            raise DescriptionError(
                f"{block.name}: pin {pin} has direction {direction!r}, "
                f"not one of {', '.join(PIN_DIRECTIONS)}")
        if direction == "input":
            placed["left"].append(pin)
        elif direction == "output":
            placed["right"].append(pin)
        else:
            placed[RAILS.get(pin, "right")].append(pin)
    return placed


def spread(count, pitch):
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


def up_to_pitch(value):
    return -(-value // PITCH) * PITCH


def number(value):
    return f"{value:g}"


def pin_box(pin, direction, x, y):
    corners = (x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)
    return (f"B 5 {' '.join(number(value) for value in corners)} "
            f"{{name={pin} dir={PIN_DIRECTIONS[direction]}}}")


def line(start, end):
    """Line with its ends in the order in which xschem saves them."""
    (x1, y1), (x2, y2) = sorted((start, end))
    return f"L 4 {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{}}"


def text(value, x, y, flip=0, centred=False, size=LABEL_SIZE):
    attributes = "hcenter=true vcenter=true" if centred else "vcenter=true"
    return (f"T {{{braced(value)}}} {number(x)} {number(y)} 0 {flip} {size} {size} "
            f"{{{attributes}}}")


def symbol(block, roles, header):
    placed = sides(block, roles)

    # box size from the pin count and the longest names
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    half_height = (rows - 1) * PITCH / 2 + PITCH
    longest = max(len(pin) for pin in placed["left"] + placed["right"] + [""])
    half_width = up_to_pitch(2 * MARGIN + longest * CHARACTER * LABEL_SIZE
                             + len(block.name) * CHARACTER * TITLE_SIZE / 2)

    # pin point, stub end and label place of every pin
    anchors = {}
    for pin, y in zip(placed["left"], spread(len(placed["left"]), PITCH)):
        anchors[pin] = ((-half_width - STUB, y), (-half_width, y), (-half_width + MARGIN, y))
    for pin, y in zip(placed["right"], spread(len(placed["right"]), PITCH)):
        anchors[pin] = ((half_width + STUB, y), (half_width, y), (half_width - MARGIN, y, 1))
    for pin, x in zip(placed["top"], spread(len(placed["top"]), 2 * PITCH)):
        anchors[pin] = ((x, -half_height - STUB), (x, -half_height),
                        (x, -half_height + PITCH / 2, 0, True))
    for pin, x in zip(placed["bottom"], spread(len(placed["bottom"]), 2 * PITCH)):
        anchors[pin] = ((x, half_height + STUB), (x, half_height),
                        (x, half_height - PITCH / 2, 0, True))

    # The generator line is header text inside the version record, which xschem requires
    # first. The type is primitive because for a subcircuit xschem looks for a schematic of
    # the block, which we do not draw, and writes an empty .subckt of it into every netlist.
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION} {braced(header)}",
        "}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # outline and pin stubs, then the pins in the subcircuit's order, which @pinlist follows
    corners = [(-half_width, -half_height), (half_width, -half_height),
               (half_width, half_height), (-half_width, half_height)]
    for start, end in zip(corners, corners[1:] + corners[:1]):
        lines.append(line(start, end))
    for pin in block.pins:
        lines.append(line(*anchors[pin][:2]))
    for pin in block.pins:
        lines.append(pin_box(pin, roles[pin][0], *anchors[pin][0]))

    # names
    for pin in block.pins:
        lines.append(text(pin, *anchors[pin][2]))
    lines.append(text("@symname", 0, 0, centred=True, size=TITLE_SIZE))
    lines.append(text("@name", -half_width, -half_height - PITCH / 2))
    return "\n".join(lines) + "\n"


def write_symbol(block, roles, path, header):
    path = Path(path)
    path.write_text(symbol(block, roles, header))
    return path
