import json
import sys
from pathlib import Path

import click

from . import (build, characterise, discover, extract, header, jobs, kit, leakage, liberty, logic, measure, netlist,
               spice, tables, topology)

ERRORS = (kit.KitError, netlist.NetlistError, extract.ExtractError, spice.SpiceError, measure.MeasureError,
          tables.TableError, header.HeaderError, characterise.CharacteriseError, liberty.LibertyError,
          build.BuildError, discover.DiscoverError, logic.LogicError, topology.TopologyError, leakage.LeakageError)


class Process(click.ParamType):
    """A process the kit ships a corner of, looked up when the option is read."""

    name = "process"

    def get_metavar(self, param, ctx=None):
        return "[" + "|".join(kit.shipped_processes()) + "]"

    def convert(self, value, param, ctx):
        return kit.check_process(value)


class Command(click.Group):
    def invoke(self, context):
        try:
            return super().invoke(context)
        except ERRORS as error:
            click.echo(f"avers: error: {error}", err=True)
            sys.exit(1)


@click.group(cls=Command)
@click.option("--jobs", "workers", type=click.IntRange(min=1), default=None, help="ngspice processes at once (default: the cores)")
@click.option("--netlist", "source", type=click.Choice(["extracted", "kit"]), default="extracted", show_default=True,
              help="Magic extraction of the kit's layout, or the kit's own SPICE")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build"), show_default=True)
@click.option("-v", "--verbose", is_flag=True)
@click.pass_context
def main(context, workers, source, out, verbose):
    """Arc, Voltage and Environment Regression Sampler."""
    context.obj = {"workers": workers or jobs.default_workers(), "source": source, "out": out, "verbose": verbose}


@main.command("extract")
@click.argument("cell")
@click.pass_obj
def extract_command(options, cell):
    """Extract CELL from the kit's layout with Magic (C only)."""
    path = extract.extract(cell, out_dir=options["out"] / "extracted", work_root=options["out"] / "runs")
    click.echo(f"wrote {path}")


@main.command("discover")
@click.argument("cell")
@click.option("--json", "as_json", is_flag=True, help="print JSON")
@click.pass_obj
def discover_command(options, cell, as_json):
    """Print CELL's function, pins, rails, arcs, paths and leakage groups."""
    kit.check_cell(cell)
    found, _ = characterise.load_cell(cell, options["source"], options["out"])
    if as_json:
        click.echo(json.dumps(discover.to_json(found), indent=1))
    else:
        click.echo(discover.format_text(found))


@main.command("lib")
@click.argument("cells", type=click.Path(path_type=Path))
@click.option("--at", "at", required=True, help="supply and temperature, e.g. 1.55V,85C")
@click.option("--process", type=Process(), default="tt", show_default=True,
              help="process of the kit's shipped corners")
@click.option("--no-cache", is_flag=True, help="run every deck again")
@click.pass_obj
def lib_command(options, cells, at, process, no_cache):
    """Write an NLDM Liberty of the CELLS list at one corner."""
    names = kit.read_cell_list(cells)
    corner = kit.parse_at(at, process)
    reference = characterise.reference_corner(corner)
    click.echo(f"reference corner {reference} (header and index grids) for {corner.name}")
    extrapolation = kit.extrapolation(corner)
    if extrapolation:
        click.echo(f"avers: warning: {corner.name} is extrapolated: {extrapolation}", err=True)
    summary = build.library(names, corner, options["source"], options["out"], options["workers"],
                            use_cache=not no_cache, plain=not sys.stderr.isatty(), reference=reference)
    if summary.written:
        click.echo(f"wrote {summary.path} with {len(summary.written)} cells")
    click.echo(f"{summary.model_loads} model loads, {summary.transients} transients, {summary.from_cache} jobs "
               f"from cache; {summary.wall_seconds:.1f} s in all, ngspice analysis {summary.analysis_seconds:.1f} s")
    for name, error in summary.failed.items():
        click.echo(f"avers: error: {name} left out: {error}", err=True)
    if summary.failed:
        sys.exit(1)
