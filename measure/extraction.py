import re

MIM = "sky130_fd_pr__cap_mim_m3_1"

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def number(text):
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def pair(first, second):
    return tuple(sorted((first, second)))


def lines_of(text):
    # continuation lines are joined to the card above them
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not cards:
                raise ValueError("netlist starts with a continuation line")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def unit_card(card):
    words = card.split()
    if not words or not words[0].lower().startswith("x") or MIM not in words:
        return None
    index = words.index(MIM)
    if index != 3:
        raise ValueError(f"MIM card with {index - 1} nets: {card!r}")
    parameters = dict(word.split("=", 1) for word in words[4:] if "=" in word)
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"MIM card without w and l: {card!r}")
    return (words[0], words[1], words[2], number(parameters["w"]), number(parameters["l"]))


def units_of(text):
    """Every MIM card of a netlist, in any number of subcircuits."""
    cards = (unit_card(card.split("$")[0]) for card in lines_of(text) if not card.startswith("*"))
    return [unit for unit in cards if unit]


def read(text):
    """Return the subcircuit's ports, its capacitors as {pair: farads} and its MIM units."""
    ports = None
    capacitors = {}
    units = []
    for card in lines_of(text):
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ValueError("more than one subcircuit in the netlist")
            ports = words[2:]
        elif head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"capacitor card not understood: {card!r}")
            value = number(words[3])
            if value < 0:
                raise ValueError(f"negative capacitor: {card!r}")
            key = pair(words[1], words[2])
            capacitors[key] = capacitors.get(key, 0.0) + value
        elif unit_card(card):
            units.append(unit_card(card))
    if ports is None:
        raise ValueError("no subcircuit in the netlist")
    return ports, capacitors, units


def size(width, length):
    return (round(width, 4), round(length, 4))


def unit_excess(text):
    """Capacitance that the extraction puts between the plates of a lone MIM unit, beside the device."""
    ports, capacitors, units = read(text)
    if len(units) != 1:
        raise ValueError(f"a lone unit netlist holds {len(units)} MIM devices")
    _, top, bottom, width, length = units[0]
    if top == bottom:
        raise ValueError("the unit's plates are one net")
    between = capacitors.get(pair(top, bottom))
    if between is None:
        raise ValueError(f"no capacitor between {top} and {bottom}")
    return size(width, length), between


def remove_excess(text, excess):
    """Take each MIM unit's excess off the capacitor between its plates.

    excess maps size(w, l) to farads. Returns the new netlist and the farads
    removed from each pair of nets.
    """
    _, capacitors, units = read(text)
    removed = {}
    for name, top, bottom, width, length in units:
        key = size(width, length)
        if key not in excess:
            raise ValueError(f"{name}: no lone-unit excess for a {width:g} x {length:g} um MIM")
        if top == bottom:
            continue
        removed[pair(top, bottom)] = removed.get(pair(top, bottom), 0.0) + excess[key]
    for key, value in removed.items():
        found = capacitors.get(key, 0.0)
        if value > found:
            raise ValueError(f"excess of {value * 1e15:.2f} fF between {key[0]} and {key[1]} "
                             f"exceeds the {found * 1e15:.2f} fF extracted there")

    # the cards of each pair become one card carrying what is left
    written = set()
    out = []
    for card in lines_of(text):
        words = card.split()
        if words and words[0].lower().startswith("c") and not words[0].startswith("*"):
            key = pair(words[1], words[2])
            if key in removed:
                if key in written:
                    continue
                written.add(key)
                left = capacitors[key] - removed[key]
                out.append(f"{words[0]} {words[1]} {words[2]} {left:.6g}")
                continue
        out.append(card)
    return "\n".join(out) + "\n", removed


def model_value(width, length, area, perimeter, shrink=0.0):
    """The kit's cap_mim_m3_1: area and perimeter terms on the drawn sides less the shrink, in farads."""
    sides = (width - shrink, length - shrink)
    return area * sides[0] * sides[1] + perimeter * 2 * (sides[0] + sides[1])
