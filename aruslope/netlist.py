"""SPICE subcircuits of the cells and the bench decks, rendered from Jinja2 templates."""

from pathlib import Path

import jinja2

# the gm/ID sweep deck at the top, the cell subcircuits and the bench decks in their own folders
TEMPLATES = Path(__file__).parent / "templates"
FOLDERS = (TEMPLATES, TEMPLATES / "cells", TEMPLATES / "benches")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(FOLDERS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def microns(value):
    """A length in metres as SPICE text in um, on the 5 nm grid."""
    return f"{round(value * 1e6, 3):g}u"


def pump_context(packet):
    trim_pins = [f"TRIM{bit}" for bit in range(packet["trim_bits"])]
    switches = packet["switches"]
    return {
        "trim_bits": packet["trim_bits"],
        "trim_pins": trim_pins,
        "unit_w": microns(packet["unit_side"]),
        "unit_l": microns(packet["unit_side"]),
        "pump_units": packet["pump_units"],
        "bits": [{"index": bit, "pin": trim_pins[bit], "units": units} for bit, units in enumerate(packet["trim_units"])],
        "nmos": {key: microns(value) for key, value in switches["nmos"].items()},
        "pmos": {key: microns(value) for key, value in switches["pmos"].items()},
        "plate_b": {key: microns(value) for key, value in switches["plate_b"].items()},
    }


def pump_text(sizing):
    return environment().get_template("aru_pump.spice.j2").render(**pump_context(sizing["packet"]))


def render_pump(sizing, output):
    return write(pump_text(sizing), output)


def _devices(integrator):
    return {name: {"w": microns(part["w"]), "l": microns(part["l"]), "m": part["m"]}
            for name, part in integrator["devices"].items()}


def ota_text(integrator):
    compensation = integrator["compensation"]
    return environment().get_template("aru_ota.spice.j2").render(
        d=_devices(integrator),
        rz={"w": microns(compensation["resistor_w"]), "l": microns(compensation["resistor_l"]), "b": compensation["resistor_b"]},
        cc={"w": microns(compensation["side"]), "l": microns(compensation["side"])},
    )


def render_ota(sizing, output):
    return write(ota_text(sizing["integrator"]), output)


def integrator_text(sizing):
    integrator = sizing["integrator"]
    side = microns(integrator["cint"]["side"])
    return environment().get_template("aru_integrator.spice.j2").render(
        ota=ota_text(integrator), d=_devices(integrator), cint={"w": side, "l": side, "m": integrator["cint"]["m"]})


def render_integrator(sizing, output):
    return write(integrator_text(sizing), output)


def write(text, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text


def comparator_text(sizing):
    return environment().get_template("aru_comp.spice.j2").render(d=_devices(sizing["comparator"]))


def render_comparator(sizing, output):
    return write(comparator_text(sizing), output)


def logic_text(sizing):
    devices = [{**device, "name": device["name"].upper(), "w": microns(device["w"]), "l": microns(device["l"])}
               for device in sizing["logic"]["devices"]]
    groups = []
    for gate in sizing["logic"]["gates"]:
        groups.append({"gate": gate, "devices": [device for device in devices if device["name"].startswith(gate["name"].upper() + "_")]})
    return environment().get_template("aru_logic.spice.j2").render(groups=groups)


def render_logic(sizing, output):
    return write(logic_text(sizing), output)


def render_channel(sizing, output):
    text = environment().get_template("aru_channel.spice.j2").render(
        integrator=integrator_text(sizing), comparator=comparator_text(sizing), logic=logic_text(sizing),
        pump=pump_text(sizing), trim_pins=[f"TRIM{bit}" for bit in range(sizing["packet"]["trim_bits"])])
    return write(text, output)
