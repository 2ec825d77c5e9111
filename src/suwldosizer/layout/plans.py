"""Plans of the drawn cells, taken from design.json: the divider's interleave and the order of fingers in rows."""

from __future__ import annotations


class PlanError(ValueError):
    pass


# Divider

def divider_order(top: int, bottom: int) -> list[str]:
    """Units of the top string (A) and the bottom string (B), west to east, with a dummy (D) at each end.

    Both strings run west to east in a serpentine, so each needs an even count for both of its ends to lie
    on the lower edge. The first two units are the strings' first (TOP and VSS) and the last two their
    last (FB), so that no jumper runs past a port. Equal strings alternate A B A B; unequal ones are
    mirrored about the centre, which puts both centroids on it."""
    for name, count in (("top", top), ("bottom", bottom)):
        if count < 2 or count % 2:
            raise PlanError(f"fb_divider: the {name} string has {count} units; the layout draws strings of an even "
                            f"count of 2 or more, so that both ends lie on the lower edge")
    if top == bottom:
        units = ["A", "B"] * top
    else:
        half_a, half_b = top // 2, bottom // 2
        half = ["A", "B"]
        rest_a, rest_b = half_a - 1, half_b - 1
        # Spread the rest evenly: an A wherever the share of A's placed falls behind
        placed_a = 0
        for index in range(rest_a + rest_b):
            if (index + 1) * rest_a / (rest_a + rest_b) - placed_a >= 0.5:
                half.append("A")
                placed_a += 1
            else:
                half.append("B")
        units = half + half[::-1]
    return ["D", *units, "D"]


def centroid(order: list[str], string: str) -> float:
    """Mean position of a string's units, in unit pitches from the west dummy."""
    places = [index for index, unit in enumerate(order) if unit == string]
    return sum(places) / len(places)


# Transistor rows: each name takes the next finger of its device

def fingers(devices: dict, name: str) -> int:
    device = devices[name]
    return device["ng"] * device.get("stack", 1)


def mirrored(devices: dict, *names: str, middle: tuple[str, ...] = ()) -> list[str]:
    """Half of each device's fingers west of the centre and the rest east of it, in mirror order."""
    west, east = [], []
    for name in names:
        count = fingers(devices, name)
        west += [name] * (count // 2)
        east = [name] * (count - count // 2) + east
    return [*west, *middle, *east]


def run(devices: dict, name: str) -> list[str]:
    return [name] * fingers(devices, name)


def fast_path(devices: dict) -> dict:
    return {
        "nmos": ["MDN", *mirrored(devices, "MN1", "MN3"), *mirrored(devices, "MN2", "MN4"), "MDN"],
        "wells": [("VIN", ["MDP", *mirrored(devices, "MP1", "MP4", "MP5"), "MDP"]),
                  ("CS", ["MDC", *mirrored(devices, "MP2", "MP3"), "MDC"])],
        "ports": ["VIN", "VSS", "PB", "VREF", "FB", "PG"],
    }


def accurate_path(devices: dict) -> dict:
    return {
        "nmos": ["MDN", *mirrored(devices, "MNL", middle=tuple(run(devices, "MN1"))), *mirrored(devices, "MN2", "MN3"),
                 *mirrored(devices, "MN4", middle=tuple(run(devices, "MNX"))), "MDN"],
        "wells": [("VIN", ["MDP", *run(devices, "MP2"), *run(devices, "MP1"),
                           *run(devices, "MP5"), "MDP"]),
                  ("CS", ["MDC", *mirrored(devices, "MP3", "MP4"), "MDC"])],
        "ports": ["VIN", "VSS", "IBIAS", "VREF", "FB", "PG", "P"],
    }


# The bias cell: the bleed split about the IBIAS diode and the PB mirror, then the hold's devices
HOLD_NMOS = ("MNS", "MNV", "MNG", "MNH", "MNHS", "MI1N", "MA1N", "MA2N", "MI2N", "MNRD", "MNSD", "MNB")
HOLD_PMOS = ("MPG", "MPL", "MI1P", "MA1P", "MA2P", "MI2P", "MPU")


def bias(devices: dict) -> dict:
    return {
        "nmos": ["MDN", *mirrored(devices, "MN2", middle=("MN0", "MN1")), "MDN",
                 *[finger for name in HOLD_NMOS for finger in run(devices, name)]],
        "wells": [("VIN", ["MDP", *run(devices, "MPSS"), *run(devices, "MP0"), "MDP",
                           *[finger for name in HOLD_PMOS for finger in run(devices, name)],
                           *mirrored(devices, "MPT2", middle=tuple(run(devices, "MPT1"))),
                           ])],
        "ports": ["VIN", "VSS", "IBIAS", "VOUT", "PB", "PGA", "VREF", "VREFS"],
    }


PLANS = {"fast_path": fast_path, "accurate_path": accurate_path, "bias": bias}


def plan(name: str, devices: dict) -> dict:
    """A rows cell's plan, with a check that it draws every finger that design.json gives, once."""
    try:
        found = PLANS[name](devices)
    except KeyError as error:
        raise PlanError(f"{name}: design.json has no device {error}") from None
    drawn: dict[str, int] = {}
    for order in [found["nmos"], *(order for _, order in found["wells"])]:
        for device in order:
            drawn[device] = drawn.get(device, 0) + 1
    given = {device: fingers(devices, device) for device in devices}
    wrong = {device: (drawn.get(device, 0), given.get(device, 0)) for device in sorted(set(given) | set(drawn))
             if drawn.get(device, 0) != given.get(device, 0)}
    if wrong:
        raise PlanError(f"{name}: the plan draws fingers that design.json does not give (drawn, given): {wrong}")
    return found
