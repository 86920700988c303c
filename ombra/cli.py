import argparse
import json
import sys
from pathlib import Path

from .block import wells
from .cell import build, cellgen, devices, measure, source, tap, ties
from .cell.template import ARRANGEMENTS
from .char import bias
from .char import characteriser as char
from .char import views
from .char.grid import CharError
from .kit import KitRootError
from .place import network, placer
from .place.sizes import SizeError, Sizes


def _cell(args):
    try:
        result = build.build_cell(args.name, args.root, magic=args.magic, mode=args.mode,
                                  arrangement=args.arrangement)
    except (source.SourceError, cellgen.ChannelError, devices.ToolError, build.KitError,
            placer.PlaceError, SizeError) as error:
        print(f"ombra cell: {error}", file=sys.stderr)
        return 2 if isinstance(error, source.SourceError) else 1
    print(result.report())
    if args.bias:
        try:
            print(bias.cell_bias(args.root, args.name))
        except (bias.BiasError, CharError, source.SourceError) as error:
            print(f"ombra cell: {error}", file=sys.stderr)
            return 1
    return 0


def _measure(args):
    try:
        figures, text = measure.report(args.root, magic=args.magic)
    except devices.ToolError as error:
        print(f"ombra measure: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.write:
        measure.write(figures)
        print(f"written to {measure.MEASURED}")
    return 0


def _char(args):
    try:
        results, worker, wall = char.characterise(args.root, args.cells or None, args.jobs,
                                                  args.corner or None)
        written = views.write_views(args.root)
    except (CharError, source.SourceError) as error:
        print(f"ombra char: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    points, transients = sum(worker.points.values()), sum(worker.transients.values())
    seconds, repeated = sum(worker.seconds.values()), sum(worker.repeated.values())
    print(f"{points} points in {transients} transients in {wall:.1f} s on {worker.workers} "
          f"workers, {seconds:.1f} core-seconds of ngspice, {seconds / points:.3f} a point; "
          f"{repeated} points ({repeated / points:.1%}) ran more than once")
    for cell in sorted(worker.transients):
        share = worker.seconds[cell] / worker.points[cell]
        print(f"  {cell:<10} {worker.points[cell]:>5} points, {worker.transients[cell]:>5} "
              f"transients, {worker.repeated[cell]:>4} run more than once, {share:.3f} "
              f"core-seconds a point (leakage runs included)")
    return 0


def _wells(args):
    try:
        problems, bodies = wells.check(args.gds, args.top, args.magic)
    except wells.WellError as error:
        print(f"ombra wells: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem)
    verdict = "fails" if problems else "holds"
    print(f"the isolated p-well {verdict}: {len(problems)} problems, {bodies} NMOS bodies traced")
    return 1 if problems else 0


def _fingers(text):
    if text is None:
        return None
    if text.isdigit():
        return int(text)
    counts = {}
    for item in text.split(","):
        name, _, count = item.partition("=")
        if not count.isdigit():
            raise argparse.ArgumentTypeError(f"'{item}' is not NAME=COUNT")
        counts[name.strip()] = int(count)
    return counts


def _um(value):
    return f"{value / 1000:.3f}"


def _place_text(found, others, sizes, expressions):
    lines = [f"expression  {'; '.join(expressions)}",
             f"mode        {found.mode}{'R' if found.classes > 1 or others.get('reorder') else ''}, "
             f"{found.style} style",
             f"dimensions  {sizes.describe()}, measured ({sizes.origin})"]
    if found.stages and len(found.stages) == 1:
        lines.append(f"netlist     {network.text_of(found.stages[0][1])}")
    lines += ["", "row  breaks  width (um)  diffusion"]
    for kind in ("p", "n"):
        lines.append(f"{kind.upper():<4} {found.breaks[kind]:<7} {_um(found.row_widths[kind]):<11} "
                     f"{found.diffusion(kind)}")
    lines += ["", f"m {found.m}, width {_um(found.width)} um, height {_um(found.height)} um, "
                  f"area {found.area / 1e6:.3f} um2",
              f"search      {found.leaves} complete layouts and {found.steps} partial ones visited"]
    if others.get("reorder"):
        lines.append(f"netlist classes placed  {found.classes}")
    lines += ["", "mode  width (um)  m  height (um)  area (um2)"]
    for mode, other in others["modes"].items():
        mark = "  (this one)" if mode == found.mode else ""
        lines.append(f"{mode:<5} {_um(other.width):<11} {other.m:<2} {_um(other.height):<12} "
                     f"{other.area / 1e6:.3f}{mark}")
    return "\n".join(lines)


def _place_json(found, others, sizes, expressions):
    def summary(placed):
        return {"width_nm": placed.width, "m": placed.m, "height_nm": placed.height,
                "area_nm2": placed.area}

    rows = {}
    for kind in ("p", "n"):
        rows[kind] = {"order": [[u.gate, u.nodes(f)[0], u.nodes(f)[-1]] for u, f in found.rows[kind]],
                      "breaks": found.breaks[kind], "width_nm": found.row_widths[kind],
                      "diffusion": found.diffusion(kind)}
    data = {"expression": expressions, "mode": found.mode, "style": found.style,
            "reorder": bool(others.get("reorder")), "sizes_nm": {
                "L_T(1)": sizes.lt1, "L_T(2)": sizes.lt2, "L_DS": sizes.lds,
                "pitch": sizes.pitch, "reach": sizes.reach},
            "rows": rows, **summary(found), "leaves": found.leaves, "steps": found.steps,
            "modes": {mode: summary(other) for mode, other in others["modes"].items()}}
    if others.get("reorder"):
        data["classes"] = found.classes
    return json.dumps(data, indent=2)


def _place(args):
    try:
        fingers = _fingers(args.fingers)
        stages = [network.parse_stage(text) for text in args.expr]
        network.netlist(stages, fingers)
        sizes = Sizes.measured()
        results = {}
        for mode in placer.MODES:
            if args.reorder:
                results[mode] = placer.place_reordered(stages, sizes, mode, args.style, fingers)
            else:
                netlist = network.netlist(stages, fingers)
                results[mode] = placer.place(netlist, sizes, mode, args.style)
                results[mode].stages = tuple(stages)
    except (network.ExpressionError, argparse.ArgumentTypeError) as error:
        print(f"ombra place: {error}", file=sys.stderr)
        return 2
    except (placer.PlaceError, SizeError) as error:
        print(f"ombra place: {error}", file=sys.stderr)
        return 1
    found = results[args.mode]
    others = {"modes": results, "reorder": args.reorder}
    write = _place_json if args.json else _place_text
    print(write(found, others, sizes, args.expr))
    return 0


def _ties(args):
    try:
        src = source.load(args.name, args.root)
    except source.SourceError as error:
        print(f"ombra ties: {error}", file=sys.stderr)
        return 2
    if src.kind != "tap":
        print(f"ombra ties: {args.name} is a {src.kind} cell, not a tap", file=sys.stderr)
        return 2
    gds = Path(args.root) / "build" / "gds" / f"{args.name}.gds"
    try:
        found = ties.check(gds, args.name, tap.ties(src), tap.rails(src))
    except ties.TieError as error:
        print(f"ombra ties: {error}", file=sys.stderr)
        return 1
    for kind, x, y, labels in found:
        print(f"{kind} tie at ({x:.3f}, {y:.3f}) reaches {', '.join(labels)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ombra")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="draw one cell from cells/NAME.yaml")
    cell.add_argument("name")
    cell.add_argument("--root", default=".")
    cell.add_argument("--magic", default="magic")
    cell.add_argument("--mode", choices=placer.MODES,
                      help="placement mode; the source's own or WH by default")
    cell.add_argument("--arrangement", choices=ARRANGEMENTS,
                      help="draw this arrangement instead of the source's own")
    cell.add_argument("--bias", action="store_true",
                      help="extract the cell and print its delay and leakage at each bias point")
    cell.set_defaults(run=_cell)
    charact = commands.add_parser("char", help="characterise cells into Liberty")
    charact.add_argument("cells", nargs="*")
    charact.add_argument("--root", default=".")
    charact.add_argument("--jobs", type=int, help="ngspice workers; all cores by default")
    charact.add_argument("--corner", action="append", help="one corner only")
    charact.set_defaults(run=_char)
    well = commands.add_parser("wells", help="check the isolated p-well of a tile or block GDS")
    well.add_argument("gds")
    well.add_argument("--top", help="top cell, when the GDS has more than one")
    well.add_argument("--magic", default="magic")
    well.set_defaults(run=_wells)
    place_command = commands.add_parser("place", help="order the transistors of a gate")
    place_command.add_argument("--expr", action="append", required=True,
                        help="'!(...)', or 'x = !(...)' for each stage before the last")
    place_command.add_argument("--mode", choices=placer.MODES, required=True)
    place_command.add_argument("--reorder", action="store_true")
    place_command.add_argument("--style", choices=placer.STYLES, default="relaxed")
    place_command.add_argument("--fingers", help="COUNT for every literal, or NAME=COUNT,...")
    place_command.add_argument("--json", action="store_true")
    place_command.set_defaults(run=_place)
    chains = commands.add_parser("measure", help="measure L_T(1), L_T(2), L_T(3) and L_DS")
    chains.add_argument("--root", default=".")
    chains.add_argument("--magic", default="magic")
    chains.add_argument("--write", action="store_true",
                        help="write the figures to the placer's ombra/place/measured.yaml")
    chains.set_defaults(run=_measure)
    trace = commands.add_parser("ties", help="check a built tap against its source: every tie "
                                  "drawn, each reaching its own bias bar through its own cuts")
    trace.add_argument("name")
    trace.add_argument("--root", default=".")
    trace.set_defaults(run=_ties)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except KitRootError as error:
        print(f"ombra {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
