from dataclasses import dataclass

from scadiv.layout import draw
from scadiv.layout.draw import METAL, Box, rect

# a routing channel between two rows, each terminal led on a Metal3 stub to the Metal4 track of its net
STUB = 0.34
THIN = (0.05, 0.01)
METAL3_SPACE = 0.21
METAL4_AREA = 0.144
VIA_REACH = 0.41  # closer via centres would break the Via3 width or space


@dataclass
class Terminal:
    net: str
    level: int  # metal of the pad that the stub starts from
    pad: Box
    x: float  # the stub's centre line


def spans(terminals):
    """Each net's reach along the channel, from its leftmost stub edge to its rightmost. Terminals under "reach" only
    lengthen a track that already runs in the channel, for a riser of another level to land on."""
    found = {}
    for terminal in terminals["top"] + terminals["bottom"]:
        low, high = found.get(terminal.net, (float("inf"), float("-inf")))
        found[terminal.net] = (min(low, terminal.x - STUB / 2), max(high, terminal.x + STUB / 2))
    for terminal in terminals.get("reach", ()):
        if terminal.net in found:
            low, high = found[terminal.net]
            found[terminal.net] = (min(low, terminal.x - STUB / 2), max(high, terminal.x + STUB / 2))
    return found


def pack(terminals, track, space):
    """Nets in rows of tracks, the top row first, by the left-edge rule. A net whose stub from the top row would meet
    another net's stub from the bottom row must lie on the higher track, and nets that block each other are refused."""
    reach = {net: grown(low, high, track) for net, (low, high) in spans(terminals).items()}
    above = constraints(terminals)
    rows = []
    left = set(reach)
    while left:
        # nets of the same reach go by name, so that the order does not follow the set's, which changes between runs
        ready = sorted((net for net in left if not above.get(net, set()) & left), key=lambda net: (reach[net], net))
        if not ready:
            raise ValueError(f"the stubs of {', '.join(sorted(left))} block each other in the channel")
        row, edge = [], float("-inf")
        for net in ready:
            if reach[net][0] >= edge + space - 1e-6:
                row.append(net)
                edge = reach[net][1]
        rows.append(row)
        left -= set(row)
    return rows


def constraints(terminals):
    """For each net, the nets that must run on a higher track because one of their stubs from the top row comes
    within the Metal3 space of one of its stubs from the bottom row."""
    above = {}
    for upper in terminals["top"]:
        for lower in terminals["bottom"]:
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB + METAL3_SPACE - 1e-6:
                above.setdefault(lower.net, set()).add(upper.net)
    return above


def blocked(terminals):
    """Whether the constraints go round in a circle, so that no order of tracks satisfies them."""
    above = constraints(terminals)
    done, visiting = set(), set()

    def visit(net):
        if net in done:
            return False
        if net in visiting:
            return True
        visiting.add(net)
        if any(visit(higher) for higher in above.get(net, ())):
            return True
        visiting.discard(net)
        done.add(net)
        return False

    return any(visit(net) for net in list(above))


def grown(low, high, track):
    """A span long enough for the least Metal4 area on a track of this height."""
    least = METAL4_AREA / track + 0.05
    if high - low >= least:
        return low, high
    middle = (low + high) / 2
    return middle - least / 2, middle + least / 2


def route(cell, terminals, track_y, track, least=False):
    """Stubs, vias and tracks, each track's lower edge at track_y of its net. With least, a track too short for the
    least Metal4 area is lengthened. Returns the tracks by net."""
    stubs, vias = [], []
    for row in ("top", "bottom"):
        for terminal in terminals[row]:
            y = track_y[terminal.net]
            x0, x1 = terminal.x - STUB / 2, terminal.x + STUB / 2
            pad = terminal.pad
            if terminal.level == 1:
                # a resistor's pad is too small for the least Metal2 area alone, and grows towards the channel
                landing = Box(pad.x0, pad.y0, pad.x1, pad.y0 + 0.5) if row == "bottom" else pad
                draw.via_array(cell, 1, pad, THIN)
                rect(cell, METAL[2], landing)
                draw.via_array(cell, 2, Box(x0, landing.y0, x1, landing.y1), THIN)
                start = landing
            elif terminal.level == 2:
                start = Box(x0, pad.y0, x1, pad.y1)
                draw.via_array(cell, 2, start, THIN)
            else:
                start = pad
            if row == "top":
                stub = Box(x0, y, x1, start.y1)
            else:
                stub = Box(x0, start.y0, x1, y + track)
            rect(cell, METAL[3], stub)
            # stubs of one net from both rows may meet on their track, and one via does for both
            if not any(net == terminal.net and abs(x - terminal.x) < VIA_REACH for net, x in vias):
                draw.via_array(cell, 3, Box(x0, y, x1, y + track), THIN)
                vias.append((terminal.net, terminal.x))
            stubs.append((terminal.net, stub))
    check_stubs(stubs)
    bridge(cell, stubs, track_y, track)

    tracks = {}
    for net, (low, high) in spans(terminals).items():
        if least:
            low, high = grown(low, high, track)
        y = track_y[net]
        tracks[net] = rect(cell, METAL[4], Box(low, y, high, y + track))
    return tracks


def bridge(cell, stubs, track_y, track):
    """Metal3 across the gap where two stubs of one net end on their track closer than the Metal3 space."""
    for index, (net, stub) in enumerate(stubs):
        for other_net, other in stubs[index + 1:]:
            if net == other_net and max(other.x0 - stub.x1, stub.x0 - other.x1) < METAL3_SPACE - 1e-6:
                y = track_y[net]
                rect(cell, METAL[3], Box(min(stub.x0, other.x0), y, max(stub.x1, other.x1), y + track))


def check_stubs(stubs):
    for index, (net, stub) in enumerate(stubs):
        for other_net, other in stubs[index + 1:]:
            if net == other_net:
                continue
            apart_x = max(other.x0 - stub.x1, stub.x0 - other.x1)
            apart_y = max(other.y0 - stub.y1, stub.y0 - other.y1)
            if apart_x < METAL3_SPACE - 1e-6 and apart_y < METAL3_SPACE - 1e-6:
                raise ValueError(f"the {net} stub at {stub} meets the {other_net} stub at {other}")
