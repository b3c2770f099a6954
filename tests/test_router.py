import os
import random
import time
from pathlib import Path

import klayout.db as db
import pytest

from aruslope.layout import rules as kit_rules
from aruslope.layout.router import CUTS, METALS, Router, RoutingError


@pytest.fixture(scope="module")
def rules():
    return kit_rules.sg13g2()


class Case:
    """A router together with the shapes it was given, for the checks below."""

    def __init__(self, rules, width, height, **options):
        self.rules = rules
        self.router = Router(rules, db.Box(0, 0, width, height), **options)
        self.terminals = []
        self.blocks = []
        self.reserved = []
        self.result = None

    def terminal(self, net, layer, box):
        self.router.terminal(net, layer, box)
        self.terminals.append((net, layer, box))

    def at(self, net, layer, column, row, half_x=100, half_y=100):
        x, y = self.router.node(column, row)
        self.terminal(net, layer, db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    def block(self, layer, region, net=None):
        self.router.block(layer, region, net)
        self.blocks.append((layer, region, net))

    def reserve(self, layer, region, net):
        self.router.reserve(layer, region, net)
        self.reserved.append((layer, region, net))

    def route(self, **options):
        self.result = self.router.route(**options)
        return self.result

    def metal(self, net, layer):
        """Routed shapes of a net on a layer, with its terminals and blocks there."""
        region = db.Region()
        region += self.result.get(net, {}).get(layer, db.Region())
        for owner, name, box in self.terminals:
            if owner == net and name == layer:
                region.insert(box)
        for name, shapes, owner in self.blocks:
            if owner == net and name == layer:
                region += shapes
        return region.merged()

    def nets(self):
        return sorted({net for net, _, _ in self.terminals} | {net for _, _, net in self.blocks if net})


def wide_parts(region, width):
    half = width // 2
    return region.sized(-half).sized(half)


def rule_breaks(case):
    """The routed shapes checked against the rule table with klayout's own width and space checks."""
    found = []
    result = case.result
    grid = case.rules.grid
    for net in sorted(result):
        for layer, shapes in sorted(result[net].items()):
            if shapes.grid_check(grid, grid).count():
                found.append(f"{net} {layer}: off the {grid} nm grid")
    for metal in case.rules.metals:
        layer = metal.name
        for net in sorted(result):
            routed = result[net].get(layer)
            if routed is None:
                continue
            own = case.metal(net, layer)
            marks = own.width_check(metal.width).polygons() + own.space_check(metal.space).polygons()
            if not marks.interacting(routed).is_empty():
                found.append(f"{net} {layer}: width or notch")
            for polygon in own.each():
                if polygon.area() < metal.area and not routed.interacting(db.Region(polygon)).is_empty():
                    found.append(f"{net} {layer}: area {polygon.area()} nm2")
            foreign = db.Region()
            for other in case.nets():
                if other != net:
                    foreign += case.metal(other, layer)
            for name, shapes, owner in case.blocks:
                if name == layer and owner is None:
                    foreign += shapes
            foreign.merge()
            if not routed.interacting(foreign).is_empty():
                found.append(f"{net} {layer}: touches another net")
            if routed.separation_check(foreign, metal.space).count():
                found.append(f"{net} {layer}: space")
            for rule in metal.wide:
                wide = wide_parts(foreign, rule.width)
                if not wide.is_empty() and routed.separation_check(wide, rule.space).count():
                    found.append(f"{net} {layer}: space to wide metal")

    ends = db.Region.RectFilter(db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())
    for cut in case.rules.cuts:
        cuts = db.Region()
        for net in sorted(result):
            cuts += result[net].get(cut.name, db.Region())
        if cuts.is_empty():
            continue
        every = cuts.dup()
        for name, shapes, _ in case.blocks:
            if name == cut.name:
                every += shapes
        if not every.space_check(cut.space).polygons().interacting(cuts).is_empty():
            found.append(f"{cut.name}: space")
        for polygon in cuts.each():
            if not polygon.is_box() or polygon.bbox().width() != cut.size or polygon.bbox().height() != cut.size:
                found.append(f"{cut.name}: size {polygon.bbox()}")
        for layer, side, end in ((cut.below, cut.below_side, cut.below_end), (cut.above, cut.above_side, cut.above_end)):
            metal = db.Region()
            for net in case.nets():
                metal += case.metal(net, layer)
            metal.merge()
            if not (cuts - metal).is_empty():
                found.append(f"{cut.name}: not covered by {layer}")
            if cuts.enclosed_check(metal, side).count():
                found.append(f"{cut.name}: {layer} enclosure below {side}")
            if cuts.enclosed_check(metal, end, True, db.Region.Projection, None, None, None, True,
                                   db.Region.NoOppositeFilter, ends).count():
                found.append(f"{cut.name}: {layer} end-of-line enclosure below {end}")
    return found


def pieces(case, net):
    """Number of separate pieces the net's terminals and routed metal form, joined through its vias."""
    polygons = []
    for layer in METALS:
        for polygon in case.metal(net, layer).each():
            polygons.append((layer, db.Region(polygon)))
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for cut in case.rules.cuts:
        for polygon in case.result.get(net, {}).get(cut.name, db.Region()).each():
            hole = db.Region(polygon)
            joined = [index for index, (layer, shape) in enumerate(polygons)
                      if layer in (cut.below, cut.above) and not shape.interacting(hole).is_empty()]
            for index in joined[1:]:
                parent[root(index)] = root(joined[0])

    wanted = set()
    for index, (layer, shape) in enumerate(polygons):
        routed = case.result.get(net, {}).get(layer, db.Region())
        boxes = db.Region([db.Polygon(box) for owner, name, box in case.terminals if owner == net and name == layer])
        if not shape.interacting(routed).is_empty() or not shape.interacting(boxes).is_empty():
            wanted.add(root(index))
    return len(wanted)


def assert_clean(case):
    assert rule_breaks(case) == []
    assert case.router.check(case.result) == []
    for net in case.result:
        assert pieces(case, net) == 1, net


def layers_used(result, net):
    return sorted(result[net])


# rule table

def test_rule_table_holds_the_kit_figures(rules):
    metal1, metal2 = rules.metal("Metal1"), rules.metal("Metal2")
    assert (metal1.gds, metal1.width, metal1.space, metal1.area) == ((8, 0), 160, 180, 90000)
    assert (metal2.gds, metal2.width, metal2.space, metal2.area) == ((10, 0), 200, 210, 144000)
    assert [(rule.width, rule.run, rule.space) for rule in metal2.wide] == [(390, 1000, 240), (10000, 10000, 600)]
    assert [metal.gds for metal in rules.metals] == [(8, 0), (10, 0), (30, 0), (50, 0)]
    via1, via3 = rules.cut("Via1"), rules.cut("Via3")
    assert (via1.gds, via1.size, via1.space, via1.below_side, via1.below_end) == ((19, 0), 190, 220, 10, 50)
    assert (via3.gds, via3.above_side, via3.above_end) == ((49, 0), 5, 50)
    assert "Via2 29/0" in kit_rules.describe(rules)


def test_missing_kit_is_refused():
    with pytest.raises(kit_rules.RuleError, match="nokit"):
        kit_rules.sg13g2(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "nokit")


def test_pitch_fits_pad_beside_pad(rules):
    router = Router(rules, db.Box(0, 0, 5000, 5000))
    assert router.pitch == 500
    with pytest.raises(ValueError, match="pitch"):
        Router(rules, db.Box(0, 0, 5000, 5000), pitch=490)


# routes

def test_two_terminals_joined_on_one_layer(rules):
    case = Case(rules, 6000, 6000)
    case.at("a", "Metal2", 3, 1)
    case.at("a", "Metal2", 3, 9)
    result = case.route()
    assert layers_used(result, "a") == ["Metal2"]
    assert result["a"]["Metal2"].count() == 1
    assert_clean(case)


def test_connection_changes_layer(rules):
    case = Case(rules, 6000, 6000)
    case.at("a", "Metal1", 1, 2, 145, 105)
    case.at("a", "Metal3", 9, 8)
    result = case.route()
    assert "Via1" in result["a"] and "Via2" in result["a"]
    assert_clean(case)


def test_obstacle_forces_a_detour(rules):
    case = Case(rules, 8000, 6000)
    case.at("a", "Metal2", 4, 1)
    case.at("a", "Metal2", 4, 9)
    wall = db.Region(db.Box(500, 2600, 7500, 3400))
    case.block("Metal2", wall)
    result = case.route()
    x = case.router.node(4, 0)[0]
    corridor = db.Region(db.Box(x - 100, 0, x + 100, 6000))
    assert len(result["a"]) > 1 or not (result["a"]["Metal2"] - corridor).is_empty()
    assert result["a"]["Metal2"].interacting(wall).is_empty()
    assert_clean(case)


def test_walled_in_net_is_named(rules):
    case = Case(rules, 8000, 8000)
    case.at("free", "Metal2", 1, 1)
    case.at("free", "Metal2", 1, 13)
    case.at("trapped", "Metal2", 9, 9)
    case.at("trapped", "Metal2", 12, 2)
    x, y = case.router.node(9, 9)
    ring = db.Region(db.Box(x - 1500, y - 1500, x + 1500, y + 1500)) - db.Region(db.Box(x - 900, y - 900, x + 900, y + 900))
    case.block("Metal2", ring)
    for layer in ("Metal1", "Metal3", "Metal4"):
        case.block(layer, db.Region(db.Box(x - 1500, y - 1500, x + 1500, y + 1500)))
    with pytest.raises(RoutingError, match="trapped") as raised:
        case.route()
    assert raised.value.nets == ("trapped",)
    assert "free" not in str(raised.value)


LINES = {"Metal1": "h", "Metal2": "v", "Metal3": "h", "Metal4": "v"}


def parallel_case(rules, layer, gap, thickness=300):
    """Net a runs straight along a track, and a terminal of net b lies beside it, gap away from that wire."""
    case = Case(rules, 8000, 8000)
    metal = rules.metal(layer)
    half = metal.width // 2
    if LINES[layer] == "h":
        case.at("a", layer, 2, 5, 145, half)
        case.at("a", layer, 12, 5, 145, half)
        x0, y = case.router.node(4, 5)
        x1, _ = case.router.node(10, 5)
        beside = db.Box(x0, y + half + gap, x1, y + half + gap + thickness)
        case.terminal("b", layer, beside)
        case.at("b", layer, 7, 13, 145, half)
    else:
        case.at("a", layer, 5, 2, half, 145)
        case.at("a", layer, 5, 12, half, 145)
        x, y0 = case.router.node(5, 4)
        _, y1 = case.router.node(5, 10)
        beside = db.Box(x + half + gap, y0, x + half + gap + thickness, y1)
        case.terminal("b", layer, beside)
        case.at("b", layer, 13, 7, half, 145)
    return case, db.Region(beside)


def straight(case, layer):
    """Whether net a stays on its terminals' layer, inside the width of its track."""
    shapes = case.result["a"]
    if layers_used(case.result, "a") != [layer]:
        return False
    box = shapes[layer].bbox()
    half_x, half_y = case.router.pad_half[METALS.index(layer)]
    return box.height() <= 2 * half_y if LINES[layer] == "h" else box.width() <= 2 * half_x


@pytest.mark.parametrize("layer", METALS)
def test_wire_runs_straight_at_the_space_limit(rules, layer):
    space = rules.metal(layer).space
    case, beside = parallel_case(rules, layer, space)
    result = case.route()
    assert straight(case, layer)
    assert result["a"][layer].separation_check(beside, space).count() == 0
    assert result["a"][layer].separation_check(beside, space + 1).count() > 0
    assert_clean(case)


@pytest.mark.parametrize("layer", METALS)
def test_wire_goes_round_one_nm_inside_the_space_limit(rules, layer):
    space = rules.metal(layer).space
    case, beside = parallel_case(rules, layer, space - 1)
    result = case.route()
    assert not straight(case, layer)
    if layer in result["a"]:
        assert result["a"][layer].separation_check(beside, space).count() == 0
    assert_clean(case)


@pytest.mark.parametrize("gap, runs_straight", [(240, True), (239, False)])
def test_wide_metal_space(rules, gap, runs_straight):
    case, beside = parallel_case(rules, "Metal2", gap, thickness=1000)
    result = case.route()
    assert straight(case, "Metal2") == runs_straight
    assert result["a"].get("Metal2", db.Region()).separation_check(beside, 240).count() == 0
    assert_clean(case)


@pytest.mark.parametrize("offset", [0, 35, 95, 140, 185, 250, 330, 415])
def test_off_grid_strips_are_reached(rules, offset):
    case = Case(rules, 8000, 6000)
    for number, column in enumerate((2, 6, 10)):
        x = case.router.node(column, 0)[0] + offset
        case.terminal("s", "Metal1", db.Box(x - 80, 1000 + 37 * number, x + 80, 2000 + 37 * number))
        case.terminal("d", "Metal1", db.Box(x + 420, 1000, x + 580, 2000))
    case.terminal("g", "Metal2", db.Box(1130, 4020, 1330, 4560))
    case.terminal("g", "Metal1", db.Box(6115, 4405, 6475, 4565))
    case.route()
    assert_clean(case)


def test_small_pad_between_grid_lines_is_reached(rules):
    case = Case(rules, 6000, 6000)
    x, y = case.router.node(3, 3)
    case.terminal("a", "Metal1", db.Box(x + 150, y + 200, x + 310, y + 360))
    case.at("a", "Metal2", 9, 9)
    case.route()
    assert_clean(case)


# A reserved zone under an off-grid landing, as the pump keeps clear above the top plate switches. The
# zone holds no metal, so a pad that sticks out of the landing into it must not leave a notch.
@pytest.mark.parametrize("offset_x, offset_y", [(0, 0), (-70, -50), (30, -95), (-170, 120), (215, -205)])
def test_reserved_zone_is_not_metal(rules, offset_x, offset_y):
    case = Case(rules, 8000, 9000)
    x, y = case.router.node(7, 12)
    landing = db.Box(x + offset_x - 1000, y + offset_y, x + offset_x, y + offset_y + 1000)
    case.terminal("top", "Metal4", landing)
    zone = db.Box(landing.left - 600, 1000, landing.right + 600, landing.bottom)
    for layer in ("Metal2", "Metal3", "Metal4"):
        case.reserve(layer, db.Region(zone), "top")
    case.at("top", "Metal2", 6, 3)
    case.at("other", "Metal3", 1, 8)
    case.at("other", "Metal3", 14, 8)
    case.route()
    assert_clean(case)
    for layer in ("Metal2", "Metal3", "Metal4"):
        assert case.result["other"].get(layer, db.Region()).interacting(db.Region(zone)).is_empty(), layer


def test_reservation_on_a_cut_layer_is_refused(rules):
    case = Case(rules, 4000, 4000)
    with pytest.raises(ValueError, match="reserved space goes on"):
        case.reserve("Via2", db.Region(db.Box(0, 0, 1000, 1000)), "a")
    with pytest.raises(ValueError, match="non-empty"):
        case.reserve("Metal2", db.Region(), "a")


def test_nets_stay_apart_and_each_is_one_piece(rules):
    case = Case(rules, 10000, 10000)
    rng = random.Random(7)
    places = rng.sample([(column, row) for column in range(1, 19, 2) for row in range(1, 19, 2)], 24)
    for number, (column, row) in enumerate(places):
        layer = METALS[number % 3]
        case.at(f"n{number % 8}", layer, column, row, 145, 105 if layer == "Metal1" else 100)
    case.block("Metal2", db.Region(db.Box(4000, 3000, 6000, 7000)), "n0")
    result = case.route()
    assert sorted(result) == [f"n{number}" for number in range(8)]
    assert_clean(case)


def test_congested_corridor_rips_up_and_reroutes(rules):
    case = Case(rules, 5000, 3000)
    for layer in ("Metal1", "Metal3", "Metal4"):
        case.block(layer, db.Region(db.Box(0, 0, 5000, 3000)))

    def cover(first, last, row):
        x0, y = case.router.node(first, row)
        x1, _ = case.router.node(last, row)
        return db.Box(x0 - 100, y - 100, x1 + 100, y + 100)

    walls = db.Region()
    for row in (1, 3):
        walls.insert(cover(1, 3, row))
        walls.insert(cover(5, 8, row))
    walls.insert(cover(1, 1, 2))
    walls.insert(cover(8, 8, 2))
    case.block("Metal2", walls)
    case.at("b", "Metal2", 2, 2)
    case.at("b", "Metal2", 7, 2)
    case.at("a", "Metal2", 4, 0)
    case.at("a", "Metal2", 4, 5)
    result = case.route(order=["a", "b"])
    assert case.router.rip_ups >= 1
    x, y = case.router.node(4, 2)
    assert not result["b"]["Metal2"].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()
    assert_clean(case)


def test_same_input_same_output(rules):
    def build():
        case = Case(rules, 8000, 8000)
        for number in range(12):
            case.at(f"n{number % 4}", METALS[number % 4], (number * 5) % 15 + 1, (number * 7) % 15 + 1)
        case.block("Metal3", db.Region(db.Box(2000, 2000, 5000, 2600)))
        return case.route()

    first, second = build(), build()
    assert sorted(first) == sorted(second)
    for net in first:
        assert sorted(first[net]) == sorted(second[net])
        for layer in first[net]:
            assert (first[net][layer] ^ second[net][layer]).is_empty()
            assert first[net][layer].to_s() == second[net][layer].to_s()


def test_single_terminal_nets_are_left_alone(rules):
    case = Case(rules, 4000, 4000)
    case.at("alone", "Metal2", 3, 3)
    assert case.route() == {}


def test_draw_uses_the_kit_layers(rules):
    case = Case(rules, 6000, 6000)
    case.at("a", "Metal1", 1, 1, 145, 105)
    case.at("a", "Metal2", 8, 8)
    result = case.route()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    case.router.draw(layout, cell, result)
    for name, shapes in result["a"].items():
        rule = rules.metal(name) if name in METALS else rules.cut(name)
        drawn = db.Region(cell.shapes(layout.layer(*rule.gds)))
        assert (drawn ^ shapes).is_empty()
    coarse = db.Layout()
    coarse.dbu = 0.005
    with pytest.raises(ValueError, match="1 nm"):
        case.router.draw(coarse, coarse.create_cell("top"), result)


# garbled input

def test_unknown_layer_is_refused(rules):
    router = Router(rules, db.Box(0, 0, 4000, 4000))
    with pytest.raises(ValueError, match="Metal7"):
        router.terminal("a", "Metal7", db.Box(0, 0, 200, 200))
    with pytest.raises(ValueError, match="metal2"):
        router.block("metal2", db.Region(db.Box(0, 0, 200, 200)))
    with pytest.raises(ValueError, match="Via1"):
        router.terminal("a", "Via1", db.Box(0, 0, 200, 200))


def test_terminal_outside_the_area_is_refused(rules):
    router = Router(rules, db.Box(0, 0, 4000, 4000))
    with pytest.raises(ValueError, match="outside the routing area"):
        router.terminal("a", "Metal2", db.Box(3900, 100, 4100, 300))


def test_empty_input_is_refused(rules):
    router = Router(rules, db.Box(0, 0, 4000, 4000))
    with pytest.raises(ValueError, match="empty region"):
        router.block("Metal2", db.Region())
    with pytest.raises(ValueError, match="non-empty"):
        router.terminal("a", "Metal2", db.Box())
    with pytest.raises(ValueError, match="net name"):
        router.terminal("", "Metal2", db.Box(100, 100, 300, 300))
    with pytest.raises(ValueError, match="routing area"):
        Router(rules, db.Box())
    router.terminal("a", "Metal2", db.Box(100, 100, 300, 300))
    with pytest.raises(ValueError, match="nobody"):
        router.route(order=["nobody"])


# size

def forty_net_cell(rules):
    """Rows of devices with five Metal1 strips each, their strips dealt out to 40 nets."""
    case = Case(rules, 30000, 60000)
    strips = []
    for y in range(2000, 56000, 4000):
        for x in range(2000, 24000, 5500):
            strips.extend(db.Box(x + 800 * number, y, x + 800 * number + 160, y + 1200) for number in range(5))
    random.Random(1).shuffle(strips)
    used = 0
    for number in range(40):
        for _ in range(2 + number % 5):
            case.terminal(f"n{number:02d}", "Metal1", strips[used])
            used += 1
    for strip in strips[used:]:
        case.block("Metal1", db.Region(strip))
    return case, used


def test_forty_net_cell_routes_within_a_minute(rules):
    case, terminals = forty_net_cell(rules)
    assert terminals == 160
    start = time.process_time()
    result = case.route()
    assert time.process_time() - start < 60
    assert len(result) == 40
    assert_clean(case)
