"""Pump logic: the state machine and the non-overlapping switch drives, built from our own hv gates,
with the non-overlap and the clock-to-PUMP latency predicted at every corner.

One flip-flop holds the pump state. It is clocked on the falling edge of CK, half a period after the
comparator decided on the rising edge, and it takes D = COMP and not PUMP, so a pump cycle is always
followed by a recharge cycle and the edge that ends a recharge or idle cycle samples the comparator.
"""

import dataclasses

from .. import gmid, kit
from . import timing
from .timing import NMOS, PMOS, Stage

PINS = ("CK", "RSTN", "COMP", "PUMP", "PUMP_EN", "RECH_EN", "RECH_ENB", "RST", "DVDD", "VSS")
KINDS = {"inv": 1, "nand2": 2, "nand3": 3, "nor2": 2}


class LogicError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the pump logic that the specification does not fix."""

    nmos: tuple = (0.5e-6, 0.45e-6)
    pmos: tuple = (1.0e-6, 0.4e-6)
    driver_multiple: int = 2
    nonoverlap_min: float = 2e-9
    # the predicted non-overlap keeps this much above its limit, for the 20 % band of the prediction
    nonoverlap_margin: float = 0.25
    chain_lengths: tuple = (1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, 4.5e-6, 5e-6)
    chain_stages: tuple = (2, 4)
    # Wiring on a net inside the cell, and on a pin that runs to the pump, the integrator or the counters.
    # The first extraction of aru_logic gave 5 to 13 fF on a net between gates and up to 16 fF on a pin.
    wiring: float = 8e-15
    pin_wiring: float = 12e-15
    # counter input on PUMP, outside the channel
    pump_pin_load: float = 20e-15


@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    kind: str
    inputs: tuple
    output: str
    multiple: int = 1
    length: float = 0.0

    def devices(self, choices):
        """Transistors of the gate as dicts of name, model, drain, gate, source, bulk, w, l and m."""
        width_n, length_n = choices.nmos
        width_p, length_p = choices.pmos
        if self.length:
            length_n = length_p = self.length
        count = KINDS[self.kind]
        found = []

        def add(kind, index, drain, gate, source):
            model, bulk = (NMOS, "VSS") if kind == "n" else (PMOS, "DVDD")
            width = width_n if kind == "n" else width_p
            # a stack is widened by its height, so that every gate drives about as one inverter does
            if (kind == "n" and self.kind.startswith("nand")) or (kind == "p" and self.kind == "nor2"):
                width *= count
            found.append({"name": f"{self.name}_{kind}{index}", "model": model, "drain": drain, "gate": gate,
                          "source": source, "bulk": bulk, "w": width, "l": length_n if kind == "n" else length_p,
                          "m": self.multiple})

        if self.kind == "inv":
            add("n", 0, self.output, self.inputs[0], "VSS")
            add("p", 0, self.output, self.inputs[0], "DVDD")
        elif self.kind.startswith("nand"):
            for index, net in enumerate(self.inputs):
                add("p", index, self.output, net, "DVDD")
            for index, net in enumerate(self.inputs):
                drain = self.output if index == 0 else f"{self.name}_{index}"
                source = "VSS" if index == count - 1 else f"{self.name}_{index + 1}"
                add("n", index, drain, net, source)
        else:
            for index, net in enumerate(self.inputs):
                add("n", index, self.output, net, "VSS")
            for index, net in enumerate(self.inputs):
                drain = self.output if index == count - 1 else f"{self.name}_{index + 1}"
                source = "DVDD" if index == 0 else f"{self.name}_{index}"
                add("p", index, drain, net, source)
        return found


def gates(choices, chain_stages, chain_length):
    """The gates of aru_logic, in signal order."""
    drive = choices.driver_multiple
    found = [
        # clock and decision
        Gate("ck_inv", "inv", ("CK",), "ckb"),
        Gate("comp_inv", "inv", ("COMP",), "compb"),
        Gate("d_nor", "nor2", ("compb", "q"), "d"),
        # edge-triggered flip-flop with an asynchronous clear, three set-reset latches of NAND gates
        Gate("ff_g1", "nand2", ("g4", "g2"), "g1"),
        Gate("ff_g2", "nand3", ("g1", "RSTN", "ckb"), "g2"),
        Gate("ff_g3", "nand3", ("g2", "ckb", "g4"), "g3"),
        Gate("ff_g4", "nand3", ("g3", "RSTN", "d"), "g4"),
        Gate("ff_q", "nand2", ("g2", "qb"), "q"),
        Gate("ff_qb", "nand3", ("q", "g3", "RSTN"), "qb"),
        Gate("pump_out", "inv", ("qb",), "PUMP", drive),
        # pump drive: closes only once the delayed recharge drive has fallen
        Gate("pe_nor", "nor2", ("qb", "rd"), "pe0"),
        Gate("pe_inv1", "inv", ("pe0",), "pe1"),
        Gate("pe_inv2", "inv", ("pe1",), "PUMP_EN", drive),
        # recharge drives: close only once the delayed pump drive has fallen
        Gate("rc_nor", "nor2", ("q", "pd"), "rc0"),
        Gate("rc_inv1", "inv", ("rc0",), "RECH_ENB", drive),
        Gate("rc_inv2", "inv", ("RECH_ENB",), "RECH_EN", drive),
        Gate("rst_inv", "inv", ("RSTN",), "RST", drive),
    ]
    for prefix, source, end in (("pd", "PUMP_EN", "pd"), ("rd", "RECH_EN", "rd")):
        net = source
        for stage in range(chain_stages):
            output = end if stage == chain_stages - 1 else f"{prefix}{stage + 1}"
            found.append(Gate(f"{prefix}_inv{stage + 1}", "inv", (net,), output, 1, chain_length))
            net = output
    return found


def transistors(gate_list, choices):
    return [device for gate in gate_list for device in gate.devices(choices)]


def external_loads(sizing_packet, integrator, tables, vdd, choices):
    """Gate capacitance that the pump, the integrator's reset switch and the counters put on the logic's outputs."""
    switches = sizing_packet["switches"]
    bits = sizing_packet["trim_bits"]

    def gate(part, model):
        return timing.gate_capacitance(tables[model], part["l"], part["w"], vdd)

    nmos, pmos, plate = switches["nmos"], switches["pmos"], switches["plate_b"]
    reset = integrator["devices"]["MRST"]
    return {
        "PUMP_EN": gate(plate, NMOS) + choices.pin_wiring,
        "RECH_EN": gate(plate, NMOS) + (1 + bits) * gate(nmos, NMOS) + gate(pmos, PMOS) + choices.pin_wiring,
        "RECH_ENB": (1 + bits) * gate(nmos, NMOS) + gate(pmos, PMOS) + choices.pin_wiring,
        "RST": gate(reset, NMOS) * reset["m"] + choices.pin_wiring,
        "PUMP": choices.pump_pin_load + choices.pin_wiring,
    }


def net_loads(devices, tables, vdd, external, choices):
    """Capacitance on every net that a gate drives: fan-out gates, the drains and sources on it, and wiring."""
    loads = {}
    for device in devices:
        table = tables[device["model"]]
        scale = device["m"]
        loads[device["gate"]] = loads.get(device["gate"], 0.0) + scale * timing.gate_capacitance(table, device["l"], device["w"], vdd)
        for terminal, kind in (("drain", "cjd"), ("source", "cjs")):
            net = device[terminal]
            loads[net] = loads.get(net, 0.0) + scale * timing.junction_capacitance(table, device["l"], device["w"], vdd, kind)
    for net in loads:
        loads[net] += choices.pin_wiring if net in external else choices.wiring
    for net, value in external.items():
        loads[net] = loads.get(net, 0.0) + value - choices.pin_wiring
    return loads


def _stage(gate_by_output, net, rising, loads, choices):
    """The stage that drives net, pulled up by its PMOS network when rising."""
    gate = gate_by_output[net]
    count = KINDS[gate.kind]
    width_n, length_n = choices.nmos
    width_p, length_p = choices.pmos
    if gate.length:
        length_n = length_p = gate.length
    if rising:
        stack = count if gate.kind == "nor2" else 1
        width = width_p * (count if gate.kind == "nor2" else 1)
        return Stage(gate.name, PMOS, length_p, width * gate.multiple, loads[net], stack)
    stack = count if gate.kind.startswith("nand") else 1
    width = width_n * (count if gate.kind.startswith("nand") else 1)
    return Stage(gate.name, NMOS, length_n, width * gate.multiple, loads[net], stack)


def _chain(prefix, stages, rising_first):
    nets = [f"{prefix}{stage + 1}" for stage in range(stages - 1)] + [prefix]
    return [(net, rising_first if index % 2 == 0 else not rising_first) for index, net in enumerate(nets)]


def paths(chain_stages):
    """The edges of the latency and of the four non-overlaps, as (net, output rising) from the first edge on."""
    pump_falls = [("PUMP_EN", False)]
    recharge_falls = [("RECH_ENB", True), ("RECH_EN", False)]
    return {
        "latency": [("ckb", True), ("g2", False), ("q", True), ("qb", False), ("PUMP", True)],
        # PUMP_EN falls, the chain carries it to pd, and the recharge drives close
        "pump_to_recharge_enb": pump_falls + _chain("pd", chain_stages, True) + [("rc0", True), ("RECH_ENB", False)],
        "pump_to_recharge_en": pump_falls + _chain("pd", chain_stages, True) + [("rc0", True), ("RECH_ENB", False), ("RECH_EN", True)],
        # RECH_EN falls one stage after RECH_ENB rises; the chain carries it to rd, and the pump drive closes
        "recharge_enb_to_pump": recharge_falls + _chain("rd", chain_stages, True) + [("pe0", True), ("pe1", False), ("PUMP_EN", True)],
        "recharge_en_to_pump": recharge_falls[1:] + _chain("rd", chain_stages, True) + [("pe0", True), ("pe1", False), ("PUMP_EN", True)],
    }


def predict(gate_list, choices, chain_stages, tables, vdd, external):
    """Latency and non-overlaps at one corner, in s. A path's first edge is its reference and is not timed."""
    devices = transistors(gate_list, choices)
    loads = net_loads(devices, tables, vdd, external, choices)
    by_output = {gate.output: gate for gate in gate_list}
    result = {}
    for name, edges in paths(chain_stages).items():
        timed = edges if name == "latency" else edges[1:]
        stages = [_stage(by_output, net, rising, loads, choices) for net, rising in timed]
        result[name] = timing.path_delay(stages, tables, vdd)
    nonoverlaps = {name: value for name, value in result.items() if name != "latency"}
    return {
        "latency": result["latency"],
        "nonoverlap": nonoverlaps,
        "nonoverlap_least": min(nonoverlaps.values()),
        "nonoverlap_most": max(nonoverlaps.values()),
        "loads": {net: loads[net] for net in sorted(loads) if net in by_output},
    }


def size(spec, packet, integrator, corners, tables_by_corner, choices=Choices()):
    """The fastest delay chain whose least predicted non-overlap keeps its margin at every corner.

    A chain inverter's delay grows about as L squared, so the options are tried in that order."""
    options = sorted(((stages, length) for stages in choices.chain_stages for length in choices.chain_lengths),
                     key=lambda option: (option[0] * option[1]**2, option[0]))
    needed = choices.nonoverlap_min * (1 + choices.nonoverlap_margin)
    best = None
    for stages, length in options:
        gate_list = gates(choices, stages, length)
        results = {}
        for corner in corners:
            tables = tables_by_corner[corner.name]
            try:
                external = external_loads(packet, integrator, tables, corner.vdd, choices)
                results[corner.name] = predict(gate_list, choices, stages, tables, corner.vdd, external)
            except (timing.TimingError, gmid.TableError) as error:
                raise LogicError(f"pump logic at {corner.name}: {error}") from None
        least = min(value["nonoverlap_least"] for value in results.values())
        if best is None or least > best[2]:
            best = (stages, length, least, results, gate_list)
        if least >= needed:
            break
    stages, length, least, results, gate_list = best
    if least < needed:
        raise LogicError(f"no delay chain of {max(choices.chain_stages)} stages up to {max(choices.chain_lengths) * 1e6:g} um "
                         f"gives the {needed * 1e9:g} ns of predicted non-overlap; the best gives {least * 1e9:.2f} ns")
    period = 1 / spec.clock_frequency
    most = max(value["nonoverlap_most"] for value in results.values())
    slowest = max(value["latency"] for value in results.values())
    if most + slowest > 0.25 * period:
        raise LogicError(f"field clock.frequency = {spec.clock_frequency / 1e6:g} MHz leaves {period * 1e9:.1f} ns a cycle, "
                         f"and the pump logic takes {(most + slowest) * 1e9:.1f} ns of it for its latency and non-overlap, "
                         f"more than a quarter of the period")
    devices = transistors(gate_list, choices)
    typical = kit.typical(corners)
    external = external_loads(packet, integrator, tables_by_corner[typical.name], typical.vdd, choices)
    return {
        "chain": {"stages": stages, "length": length},
        "external_loads": external,
        "nonoverlap_min": choices.nonoverlap_min,
        "nonoverlap_margin": choices.nonoverlap_margin,
        "gates": [{"name": gate.name, "kind": gate.kind, "inputs": list(gate.inputs), "output": gate.output,
                   "multiple": gate.multiple, "length": gate.length} for gate in gate_list],
        "devices": devices,
        "corners": results,
    }
