"""Command line of ondel."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ondel.description import DescriptionError


def _primitives(arguments: argparse.Namespace) -> int:
    from ondel.layout import cells

    chosen = [block for block in cells.CATALOGUE if not arguments.cells or block.name in arguments.cells]
    unknown = set(arguments.cells) - {block.name for block in cells.CATALOGUE}
    if unknown:
        print(f"ondel: no primitive cell named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    for block in chosen:
        gds, spice = cells.write(block, arguments.out)
        print(f"wrote {gds} and {spice}")
    return 0


def _count(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} must be at least 1")
    return value


def _characterise(arguments: argparse.Namespace) -> int:
    from ondel import characterise

    try:
        characterise.characterise(arguments.out, arguments.corners or None, arguments.jobs)
    except characterise.CharacteriseError as error:
        print(f"ondel characterise: {error}", file=sys.stderr)
        return 1
    return 0


def _size(arguments: argparse.Namespace) -> int:
    from ondel import resistor_tc, search, size, spec, written
    from ondel.characterise import CharacteriseError

    try:
        topology = spec.topology_of(arguments.spec)
    except spec.SpecError as error:
        print(f"ondel size: {error}", file=sys.stderr)
        return 1
    if topology == "classab":
        from ondel import classab

        if arguments.least or arguments.search_from or arguments.conventional:
            print("ondel size: --from, --least and --conventional apply to the miller topology only", file=sys.stderr)
            return 1
        try:
            specification = classab.load_spec(arguments.spec)
            written_to = classab.size_block(arguments.spec, arguments.tables,
                                            arguments.out or Path("designs") / specification.block)
        except (spec.SpecError, classab.ClassabError, CharacteriseError) as error:
            print(f"ondel size: {error}", file=sys.stderr)
            return 1
        print(f"wrote {written_to}")
        return 0

    if arguments.least and not arguments.search_from:
        print("ondel size: --least needs --from, the sizing whose least sizing is written", file=sys.stderr)
        return 1
    if arguments.least and arguments.conventional:
        print("ondel size: --least does not go with --conventional, whose design is written for comparison only",
              file=sys.stderr)
        return 1
    held = size.CONVENTIONAL_X if arguments.conventional else None
    try:
        specification = spec.load(arguments.spec)
        if arguments.conventional:
            specification = search.conventional(specification)
        out = arguments.out or Path("designs") / specification.block
        if arguments.search_from:
            result = None
            sized = search.size_from(specification, arguments.tables, arguments.search_from, least=arguments.least,
                                     x=held)
        else:
            result = size.size(specification, arguments.tables)
            lengths = (result["lengths"]["chosen"]["stage1_um"], result["lengths"]["chosen"]["stage2_um"])
            runs = (arguments.out or Path("build") / specification.block) / "acceptance"
            bench = resistor_tc.acceptance_bench(specification, arguments.tables, runs)
            sized = search.size_block(specification, arguments.tables, lengths, bench=bench, x=held)
    except (spec.SpecError, size.SizeError, written.SizingError, CharacteriseError) as error:
        print(f"ondel size: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    sizing_file = out / "sizing.toml"
    command = f"{arguments.spec} --conventional" if arguments.conventional else str(arguments.spec)
    sizing_file.write_text(written.render(sized, specification, command, str(arguments.tables)))
    # The method file of the optimum already holds the conventional point at every corner
    if result is None or arguments.conventional:
        print(f"wrote {sizing_file}")
        return 0
    method_file = size.write(result, specification, str(arguments.spec), str(arguments.tables), out / "method.toml")
    print(f"wrote {method_file} and {sizing_file}")
    return 0


def _plot(arguments: argparse.Namespace) -> int:
    from ondel import plots
    from ondel.characterise import CharacteriseError

    try:
        out = plots.method_figure(arguments.method, arguments.tables, arguments.out, arguments.corner)
    except (plots.PlotError, CharacteriseError) as error:
        print(f"ondel plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


def _build(arguments: argparse.Namespace) -> int:
    from ondel import netlist, topologies
    from ondel.layout import block as layout
    from ondel.layout import lef
    from ondel.layout.floorplan import PlacementError

    design = arguments.design
    sizing = design if design.suffix == ".toml" else design / "sizing.toml"
    try:
        topology = topologies.topology(sizing)
        sized = topology.load_sizing(sizing)
    except topologies.SizingError as error:
        print(f"ondel build: {error}", file=sys.stderr)
        return 1
    try:
        block = topology.build(sized, arguments.name) if arguments.name else topology.build(sized)
    except (topologies.SizingError, DescriptionError) as error:
        print(f"ondel build: {sizing}: {error}", file=sys.stderr)
        return 1

    out = arguments.out or Path("build") / block.name
    # A topology without a layout gets its netlist alone. Its origin line leaves out ondel size,
    # because such a sizing may still be written by other means.
    if not topology.LAYOUT:
        try:
            path = netlist.write(block, out / f"{block.name}.spice", "ondel build from the sizing.toml")
        except OSError as error:
            print(f"ondel build: cannot write into {out} ({error.strerror})", file=sys.stderr)
            return 1
        print(f"wrote {path} only, as the {topology.NAME} topology has no layout in this release")
        return 0

    try:
        drawn = layout.draw(block, topology.SEGMENTS)
        layout.check(drawn, topology.PLACEMENT_RULES)
    except (layout.LayoutError, PlacementError, DescriptionError) as error:
        print(f"ondel build: {sizing}: {error}", file=sys.stderr)
        return 1

    # The same words wherever the sizing sits, so the committed netlist equals the one CI builds
    origin = "ondel build from the sizing.toml of ondel size"
    try:
        path = netlist.write(block, out / f"{block.name}.spice", origin)
        gds = layout.write_gds(drawn.layout, out / f"{block.name}.gds")
        lef.write(drawn.layout, block.name, block.pins, out / f"{block.name}.lef", origin)
    except lef.LefError as error:
        print(f"ondel build: {sizing}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ondel build: cannot write into {out} ({error.strerror})", file=sys.stderr)
        return 1
    area = drawn.boundary.width() * drawn.boundary.height() * 1e-6
    print(f"wrote {path}, {gds} ({area:.0f} um2) and its LEF")
    return 0


def _picture(arguments: argparse.Namespace) -> int:
    from ondel.layout import picture

    try:
        out = picture.draw(arguments.gds, arguments.out, arguments.width)
    except picture.PictureError as error:
        print(f"ondel picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


def _agreement(arguments: argparse.Namespace) -> int:
    from ondel import agreement, spec, written
    from ondel.characterise import CharacteriseError

    try:
        specification = spec.load(arguments.spec)
        design = written.load_design(arguments.design / "sizing.toml")
        simulated = agreement.read_values(arguments.values)
        pairs = agreement.pair_up(simulated, design, specification, arguments.tables)
        origin = f"ondel agreement from {arguments.values} and {arguments.design / 'sizing.toml'}"
        text = agreement.render(pairs, list(specification.signoff_corners), origin)
    except (spec.SpecError, written.SizingError, agreement.AgreementError, CharacteriseError) as error:
        print(f"ondel agreement: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text + "\n")
    for line in agreement.summary(pairs):
        print(line)
    print(f"wrote {arguments.out}")
    return 0


def _seconds(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{value:g} s must be positive")
    return value


def _resistor_tc(arguments: argparse.Namespace) -> int:
    from ondel import resistor_tc, spec

    design = arguments.design
    command = " ".join(["ondel resistor-tc", str(design), *(f"--point {text}" for text in arguments.point),
                        f"--tables {arguments.tables}", f"--out {arguments.out}"])
    try:
        block = resistor_tc.load_block_name(design / "sizing.toml")
        specification = spec.load(arguments.spec or Path("specs") / f"{block}.toml")
        points = tuple(resistor_tc.parse_point(text, specification) for text in arguments.point) or resistor_tc.POINTS
        _, path = resistor_tc.run(design, arguments.tables, arguments.out, specification, points=points,
                                  jobs=arguments.jobs, timeout=arguments.timeout, command=command)
    except (resistor_tc.ResistorTcError, spec.SpecError) as error:
        print(f"ondel resistor-tc: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _crossings(arguments: argparse.Namespace) -> int:
    from ondel import crossings

    command = " ".join(["ondel crossings", str(arguments.netlist), f"--limits {arguments.limits}",
                        f"--tables {arguments.tables}", f"--out {arguments.out}", f"--doc {arguments.doc}",
                        f"--jobs {arguments.jobs}"])
    try:
        summaries, results, path = crossings.run(arguments.netlist, arguments.limits, arguments.tables, arguments.out,
                                                 arguments.doc, arguments.jobs, command)
    except crossings.CrossingsError as error:
        print(f"ondel crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}, {path.with_suffix('.png')} and {arguments.out / 'crossings.csv'}")
    misses = sum(len(summary.misses) for summary in summaries)
    failed = sum(outcome.failure is not None for outcomes in results.values() for outcome in outcomes.values())
    if misses or failed:
        counted = f"{misses} {'miss' if misses == 1 else 'misses'} and {failed} failed {'run' if failed == 1 else 'runs'}"
        print(f"ondel crossings: {counted}, listed in {path}", file=sys.stderr)
        return 1
    return 0


def _wiring(arguments: argparse.Namespace) -> int:
    from ondel import wiring

    names = [name.strip() for name in (arguments.nets or "").split(",") if name.strip()]
    try:
        found = wiring.read(arguments.netlist)
        rows = [found.net(name) for name in names] if names else found.largest_first()
    except wiring.WiringError as error:
        print(f"ondel wiring: {error}", file=sys.stderr)
        return 1
    print(wiring.table(rows, found))
    return 0


def _datasheet(arguments: argparse.Namespace) -> int:
    import shutil

    from ondel import datasheet
    from ondel.characterise import CharacteriseError

    work = arguments.work or Path("build/datasheet") / arguments.block
    try:
        if arguments.source:
            found = arguments.source
        else:
            found = datasheet.collect(arguments.signoff_run, arguments.block, work, arguments.tables)
        text = datasheet.page(arguments.block, found)
    except (datasheet.DatasheetError, CharacteriseError) as error:
        print(f"ondel datasheet: {error}", file=sys.stderr)
        return 1
    page = arguments.out / f"{arguments.block}.rst"
    if arguments.check:
        if not page.is_file():
            print(f"ondel datasheet: no committed page {page}", file=sys.stderr)
            return 1
        said = datasheet.differences(page.read_text(), text)
        if said:
            print(f"ondel datasheet: {page} differs from the page built from {arguments.source or arguments.signoff_run}:",
                  file=sys.stderr)
            for line in said[:20]:
                print(f"  {line}", file=sys.stderr)
            return 1
        print(f"{page} holds every figure of the page built from {arguments.source or arguments.signoff_run}")
        return 0
    arguments.out.mkdir(parents=True, exist_ok=True)
    page.write_text(text)
    for picture in sorted(Path(found).glob(f"{arguments.block}_*.png")):
        shutil.copy(picture, arguments.out / picture.name)
    print(f"wrote {page}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ondel", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    primitives = commands.add_parser("primitives", help="draw the primitive cells and write their schematics")
    primitives.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    primitives.add_argument("--out", type=Path, default=Path("build/primitives"))
    primitives.set_defaults(run=_primitives)

    characterise = commands.add_parser("characterise", help="sweep the kit's devices in ngspice, one process per corner")
    characterise.add_argument("--out", type=Path, default=Path("build/char"))
    characterise.add_argument("--corners", nargs="*", help="corners to run (default: every corner)")
    characterise.add_argument("--jobs", type=_count, help="ngspice processes at a time (default: the cores this process may use)")
    characterise.set_defaults(run=_characterise)

    size = commands.add_parser("size", help="the method's optimum at every corner, and the buffer's devices and predictions")
    size.add_argument("spec", type=Path)
    size.add_argument("--tables", type=Path, default=Path("build/char"))
    size.add_argument("--out", type=Path, help="folder of method.toml and sizing.toml (default: designs/BLOCK)")
    size.add_argument("--from", dest="search_from", type=Path, metavar="SIZING",
                      help="skip the search and size again at the targets of a written sizing.toml (writes no method.toml)")
    size.add_argument("--least", action="store_true",
                      help="with --from, write the least sizing that the file records instead of the shipped one")
    size.add_argument("--conventional", action="store_true",
                      help="hold x = I_2/I_1 at 5 through the search and write the design as BLOCK_conventional, "
                      "for comparison (writes no method.toml)")
    size.set_defaults(run=_size)

    plot = commands.add_parser("plot", help="Gamma, omega_T and V-hat of both stages, with the optima of a method file")
    plot.add_argument("method", type=Path)
    plot.add_argument("--tables", type=Path, default=Path("build/char"))
    plot.add_argument("--corner", default="tt_27")
    plot.add_argument("--out", type=Path, default=Path("build/method.png"))
    plot.set_defaults(run=_plot)

    build = commands.add_parser("build", help="a design's views from its sizing.toml")
    build.add_argument("design", type=Path, help="design folder holding sizing.toml, as designs/sensor_buffer, or a sizing file")
    build.add_argument("--name", help="cell name of the block (default: the sizing's block)")
    build.add_argument("--out", type=Path, help="default: build/BLOCK")
    build.set_defaults(run=_build)

    drawing = commands.add_parser("picture", help="a PNG of a GDS, drawn with KLayout")
    drawing.add_argument("gds", type=Path)
    drawing.add_argument("--out", type=Path, required=True)
    drawing.add_argument("--width", type=_count, default=1200, help="pixels across (default 1200)")
    drawing.set_defaults(run=_picture)

    compare = commands.add_parser("agreement", help="the sizer's predictions against a sign-off run's values.csv")
    compare.add_argument("spec", type=Path)
    compare.add_argument("--design", type=Path, default=Path("designs/sensor_buffer"))
    compare.add_argument("--values", type=Path, default=Path("build/signoff/sensor_buffer/spec/values.csv"))
    compare.add_argument("--tables", type=Path, default=Path("build/char"))
    compare.add_argument("--out", type=Path, default=Path("build/sensor_buffer/agreement.rst"))
    compare.set_defaults(run=_agreement)

    tc = commands.add_parser("resistor-tc", help="the loop bench with the resistor card's temperature coefficient, against the kit's flat resistor")
    tc.add_argument("design", type=Path, help="design folder holding sizing.toml and the block's netlist")
    tc.add_argument("--tables", type=Path, default=Path("build/char"))
    tc.add_argument("--out", type=Path, default=Path("build/resistor_tc"))
    tc.add_argument("--spec", type=Path, help="default: specs/BLOCK.toml")
    tc.add_argument("--point", action="append", default=[], metavar="CORNER:TEMP:VDD",
                    help="run here instead of the default points, as ff_hh:-40:1.62 (repeatable)")
    tc.add_argument("--jobs", type=_count, default=2, help="ngspice processes at a time, at most 2 (default 2)")
    tc.add_argument("--timeout", type=_seconds, default=600.0, help="seconds allowed to each ngspice run (default 600)")
    tc.set_defaults(run=_resistor_tc)

    cross = commands.add_parser("crossings", help="the loop and start-up benches at every crossing of corner, passive corner, "
                                "temperature and supply, on the kit's resistor and on the card's")
    cross.add_argument("netlist", type=Path, help="the block's netlist, as Magic extracted it")
    cross.add_argument("--limits", type=Path, default=Path("signoff/sensor_buffer.limits.toml"))
    cross.add_argument("--tables", type=Path, default=Path("build/char"))
    cross.add_argument("--out", type=Path, default=Path("build/crossings"), help="CSV, run folders and failed runs")
    cross.add_argument("--doc", type=Path, default=Path("doc/crossings.rst"), help="the report, its PNG beside it")
    cross.add_argument("--jobs", type=_count, default=2, help="workers, each running one ngspice process (default 2)")
    cross.set_defaults(run=_crossings)

    sheet = commands.add_parser("datasheet", help="a block's datasheet from a sign-off run and our design benches")
    sheet.add_argument("block", help="sensor_buffer or classab_buffer")
    sheet.add_argument("--run", dest="signoff_run", type=Path, default=Path("build/signoff/sensor_buffer"),
                       help="the sign-off run's folder")
    sheet.add_argument("--from", dest="source", type=Path, metavar="FOLDER",
                       help="build the page from collected figures (values.csv, figures.csv, provenance.txt) without running")
    sheet.add_argument("--tables", type=Path, default=Path("build/char"))
    sheet.add_argument("--work", type=Path, help="folder of the collected figures and runs (default: build/datasheet/BLOCK)")
    sheet.add_argument("--out", type=Path, default=Path("doc/datasheet"), help="folder of the page and its pictures")
    sheet.add_argument("--check", action="store_true", help="compare with the page in --out and write nothing there")
    sheet.set_defaults(run=_datasheet)

    wires = commands.add_parser("wiring", help="capacitance on each net of a netlist that Magic extracted, to ground and to other nets")
    wires.add_argument("netlist", type=Path)
    wires.add_argument("--nets", help="nets to print, comma-separated, as first,comp,out (default: every net, largest first)")
    wires.set_defaults(run=_wiring)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except DescriptionError as error:
        print(f"ondel: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
