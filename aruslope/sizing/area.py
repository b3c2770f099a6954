"""Channel area before layout: device tiles and capacitor units with the plan's allowance for rings and routing."""

# A transistor tile adds contacts and spacing around its channel; a capacitor unit adds the MIM spacing.
TILE_WIDTH_ADD = 2.0
TILE_LENGTH_ADD = 2.6
UNIT_SPACE = 0.6
# the pump array's ring of dummy units
DUMMY_RING = 1
# Routing inside a cell, as the integrator's own estimate counts it, and the channel's rings, routing channel
# and pins, as a share of the cells (2000 of 5000 um2 in the plan's area table).
ROUTING_FACTOR = 1.6
CHANNEL_SHARE = 0.4


def tiles(devices):
    """Area of transistor tiles in um2 from devices with w, l and m in metres."""
    return sum((part["w"] * 1e6 + TILE_WIDTH_ADD) * (part["l"] * 1e6 + TILE_LENGTH_ADD) * part.get("m", 1)
               for part in devices)


def pump(packet):
    """The unit array with its dummy ring, and the switches: six per trim bit besides the six of the plates."""
    units = packet["pump_units"] + sum(packet["trim_units"])
    side = 1
    while side * side < units:
        side += 1
    ring = (side + 2 * DUMMY_RING) ** 2
    pitch = packet["unit_side"] * 1e6 + UNIT_SPACE
    switches = packet["switches"]
    count = {"nmos": 2 + 5 * packet["trim_bits"], "pmos": 2 + packet["trim_bits"], "plate_b": 2}
    devices = [switches[kind] for kind, number in count.items() for _ in range(number)]
    return (ring * pitch * pitch + tiles(devices)) * ROUTING_FACTOR


def estimate(sizing):
    """Area of every cell and of the channel, in um2."""
    cells = {
        "aru_integrator": sizing["integrator"]["area"]["integrator_um2"],
        "aru_pump": pump(sizing["packet"]),
        "aru_comp": tiles(sizing["comparator"]["devices"].values()) * ROUTING_FACTOR,
        "aru_logic": tiles(sizing["logic"]["devices"]) * ROUTING_FACTOR,
    }
    return {"cells_um2": cells, "channel_um2": sum(cells.values()) * (1 + CHANNEL_SHARE)}
