"""The aruslope command: one subcommand per build step."""

import argparse
import sys
from pathlib import Path

from . import benches, gmid, kit, netlist, sizing, spec
from .benches import comparator as comparator_bench, logic as logic_bench, loopgain, packet
from .sizing import channel


def render_benches(sized, folder):
    """The decks of the cell benches; the channel's benches render theirs when signoff runs them."""
    packet.render_packet(sized, Path(folder) / "packet.sp")
    loopgain.render_loopgain(sized, Path(folder) / "loopgain.sp")
    comparator_bench.render_comparator(sized, Path(folder) / "comparator.sp")
    logic_bench.render_logic(sized, Path(folder) / "logic.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aruslope")
    parser.add_argument("--spec", default="specs/cix_channel.toml")
    parser.add_argument("--limits", default=str(kit.LIMITS))
    parser.add_argument("--build", default="build")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("sizing", help="size the packet and trim, with predictions at every corner (needs the gm/ID tables)")
    steps.add_parser("netlist", help="render the cell netlists from the sizing")
    steps.add_parser("benches", help="render the bench decks from the sizing")
    steps.add_parser("layout", help="draw the cell layouts from the netlists and the sizing")
    tables = steps.add_parser("gmid", help="sweep the hv devices at every corner into gm/ID tables")
    tables.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    steps.add_parser("gmid-plot", help="plot gm/ID against current density at the sign-off corners")
    best = steps.add_parser("gmid-max", help="print the largest gm/ID that a device reaches at a given current")
    best.add_argument("--device", default="sg13_hv_pmos")
    best.add_argument("--current", type=float, default=1e-6, help="drain current in A")
    best.add_argument("--vds", type=float, default=1.0)
    best.add_argument("--width-max", type=float, default=100e-6, help="widest device considered, in m")
    best.add_argument("--corner", action="append", help="corner to print, repeatable; tt and ss_hot by default")
    args = parser.parse_args(argv)

    try:
        if args.step == "sizing":
            channel.run(args.spec, args.limits, f"{args.build}/sizing.json", f"{args.build}/gmid")
        elif args.step == "netlist":
            sized = sizing.load(f"{args.build}/sizing.json")
            netlist.render_pump(sized, f"{args.build}/netlist/aru_pump.spice")
            netlist.render_ota(sized, f"{args.build}/netlist/aru_ota.spice")
            netlist.render_integrator(sized, f"{args.build}/netlist/aru_integrator.spice")
            netlist.render_comparator(sized, f"{args.build}/netlist/aru_comp.spice")
            netlist.render_logic(sized, f"{args.build}/netlist/aru_logic.spice")
            netlist.render_channel(sized, f"{args.build}/netlist/aru_channel.spice")
        elif args.step == "benches":
            render_benches(sizing.load(f"{args.build}/sizing.json"), f"{args.build}/benches")
        elif args.step == "layout":
            from .layout import cell, ota, pump, schematic
            from .layout import channel as channel_layout
            from .layout import comparator as comparator_layout
            from .layout import integrator as integrator_layout
            from .layout import logic as logic_layout
            sized = sizing.load(f"{args.build}/sizing.json")
            try:
                for module, name in ((pump, "aru_pump"), (ota, "aru_ota"), (integrator_layout, "aru_integrator"),
                                     (comparator_layout, "aru_comp"), (logic_layout, "aru_logic"),
                                     (channel_layout, "aru_channel")):
                    module.build(sized, f"{args.build}/netlist/{name}.spice", f"{args.build}/gds/{name}.gds")
            except (cell.LayoutError, schematic.SchematicError) as error:
                print(f"aruslope layout: {name}: {error}", file=sys.stderr)
                return 2
        elif args.step == "gmid":
            for corner, seconds in gmid.build_all(args.limits, f"{args.build}/gmid", args.jobs).items():
                print(f"gm/ID sweep at {corner}: {seconds:.1f} s of processor time")
        elif args.step == "gmid-plot":
            names = [corner.name for corner in kit.corners(args.limits)]
            for name in gmid.DEVICES:
                gmid.plot(f"{args.build}/gmid", name, names, f"{args.build}/gmid/{name}.png", limits=args.limits)
        elif args.step == "gmid-max":
            corners = args.corner or ["tt", "ss_hot"]
            print("\n".join(gmid.best_report(f"{args.build}/gmid", args.device, args.current, args.vds, corners,
                                             args.width_max, limits=args.limits)))
    except (spec.SpecError, sizing.SizingError, kit.KitError, benches.BenchError) as error:
        print(f"aruslope {args.step}: {error}", file=sys.stderr)
        return 2
    except gmid.TableError as error:
        print(f"aruslope {args.step}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
