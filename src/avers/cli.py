import json
import shlex
import sys
from pathlib import Path

import click

from . import (blocking, build, characterise, discover, extract, header, jobs, kit, leak, leakage, liberty, lock,
               logic, measure, netlist, spice, tables, topology)

ERRORS = (kit.KitError, netlist.NetlistError, extract.ExtractError, spice.SpiceError, measure.MeasureError,
          tables.TableError, header.HeaderError, characterise.CharacteriseError, liberty.LibertyError,
          build.BuildError, discover.DiscoverError, logic.LogicError, topology.TopologyError, leakage.LeakageError,
          lock.LockError, blocking.BlockingError, leak.LeakError)
# Errors of modules that the sweep and gate commands import when they run, because scikit-learn is slow to load
LATER_ERRORS = (("sample", "SampleError"), ("sweep", "SweepError"), ("regress", "RegressError"),
                ("rounds", "RoundsError"),
                ("report", "ReportError"), ("gate", "GateError"), ("inversion", "InversionError"),
                ("predict", "PredictError"))
DEFAULTS = {"workers": None, "source": "extracted", "out": Path("build")}
INTERRUPTED = 130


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
        except errors() as error:
            _fail(str(error))
        except jobs.Interrupted as interrupt:
            click.echo(f"avers: {interrupt}, and nothing was written", err=True)
            sys.exit(INTERRUPTED)
        except KeyboardInterrupt:
            click.echo("avers: interrupted", err=True)
            sys.exit(INTERRUPTED)
        except UnicodeDecodeError as error:
            _fail(f"a file that must be text is not UTF-8: {error}")
        except OSError as error:
            where = f": {error.filename}" if error.filename else ""
            _fail(f"{error.strerror or error}{where}")


def errors() -> tuple[type, ...]:
    loaded = [getattr(sys.modules[f"avers.{module}"], name) for module, name in LATER_ERRORS
              if f"avers.{module}" in sys.modules]
    return ERRORS + tuple(loaded)


def _fail(message: str):
    click.echo(f"avers: error: {message}", err=True)
    sys.exit(1)


# OPTIONS

def jobs_option(function):
    return click.option("--jobs", "workers", type=click.IntRange(min=1), default=None,
                        help="ngspice processes at once (default: the cores)")(function)


def netlist_option(function):
    return click.option("--netlist", "source", type=click.Choice(["extracted", "kit"]), default=None,
                        help="Magic extraction of the kit's layout, or the kit's own SPICE (default: extracted)")(function)


def out_option(function):
    return click.option("--out", type=click.Path(path_type=Path), default=None,
                        help="build folder (default: build)")(function)


def settings(context: click.Context, **given) -> dict:
    """Options given after the command win over the same options given before it."""
    merged = dict(DEFAULTS)
    merged.update({key: value for key, value in context.obj.items() if value is not None})
    merged.update({key: value for key, value in given.items() if value is not None})
    merged["workers"] = merged["workers"] or jobs.default_workers()
    return merged


def announce(corner: kit.Corner, taken: str) -> str:
    """The reference corner, printed with what is taken from it, and a warning for an extrapolated corner."""
    reference = characterise.reference_corner(corner)
    click.echo(f"reference corner {reference} ({taken}) for {corner.name}")
    extrapolation = kit.extrapolation(corner)
    if extrapolation:
        click.echo(f"avers: warning: {corner.name} is extrapolated: {extrapolation}", err=True)
    return reference


def command_line() -> str:
    return "avers " + " ".join(shlex.quote(word) for word in sys.argv[1:])


# COMMANDS

@click.group(cls=Command)
@jobs_option
@netlist_option
@out_option
@click.version_option(package_name="avers", prog_name="avers", message="%(prog)s %(version)s")
@click.pass_context
def main(context, workers, source, out):
    """Arc, Voltage and Environment Regression Sampler."""
    context.obj = {"workers": workers, "source": source, "out": out}


@main.command("extract")
@click.argument("cell")
@out_option
@click.pass_context
def extract_command(context, cell, out):
    """Extract CELL from the kit's layout with Magic (C only)."""
    options = settings(context, out=out)
    with lock.held(options["out"], command_line()):
        path = extract.extract(cell, out_dir=options["out"] / "extracted", work_root=options["out"] / "runs")
    click.echo(f"wrote {path}")


@main.command("discover")
@click.argument("cell")
@click.option("--json", "as_json", is_flag=True, help="print JSON")
@netlist_option
@out_option
@click.pass_context
def discover_command(context, cell, as_json, source, out):
    """Print CELL's function, pins, rails, arcs, paths and leakage groups."""
    options = settings(context, source=source, out=out)
    kit.check_cell(cell)
    with lock.held(options["out"], command_line()):
        found, _ = characterise.load_cell(cell, options["source"], options["out"])
    if as_json:
        click.echo(json.dumps(discover.to_json(found), indent=1))
    else:
        click.echo(discover.format_text(found))


def prob_option(function):
    return click.option("--prob", "prob", default=None,
                        help="each input's probability of 1, e.g. A=0.9,SLEEP=0.1 (default 0.5)")(function)


@main.command("lib")
@click.argument("cells", type=click.Path(path_type=Path))
@click.option("--at", "at", required=True, help="supply and temperature, e.g. 1.55V,85C")
@click.option("--process", type=Process(), default="tt", show_default=True,
              help="process of the kit's shipped corners")
@prob_option
@click.option("--no-cache", is_flag=True, help="run every deck again, and store what it gives")
@jobs_option
@netlist_option
@out_option
@click.pass_context
def lib_command(context, cells, at, process, prob, no_cache, workers, source, out):
    """Write an NLDM Liberty of the CELLS list at one corner."""
    options = settings(context, workers=workers, source=source, out=out)
    given = leakage.parse_probabilities(prob) if prob is not None else {}
    names = kit.read_cell_list(cells)
    corner = kit.parse_at(at, process)
    reference = announce(corner, "header and index grids")
    with lock.held(options["out"], command_line()):
        summary = build.library(names, corner, options["source"], options["out"], options["workers"],
                                use_cache=not no_cache, plain=not sys.stderr.isatty(), reference=reference,
                                command=command_line(), probabilities=given)
    for line in summary.warnings:
        click.echo(f"avers: warning: {line}", err=True)
    if summary.written:
        count = len(summary.written)
        click.echo(f"wrote {summary.path.resolve()} with {count} cell{'' if count == 1 else 's'}")
    click.echo(summary.line())
    for name, error in summary.failed.items():
        click.echo(f"avers: error: {name} left out: {error}", err=True)
    if summary.failed:
        sys.exit(1)


@main.command("leak")
@click.argument("cells", type=click.Path(path_type=Path))
@click.option("--corner", "named", default=None,
              help="a corner the kit ships (tt_025C_1v80), or a process alone for 1.80 V and 25 C")
@click.option("--at", "at", default=None, help="any other supply and temperature, e.g. 1.55V,85C")
@click.option("--process", type=Process(), default=None, help="process of --at (default: tt)")
@prob_option
@click.option("--no-cache", is_flag=True, help="run every deck again, and store what it gives")
@jobs_option
@netlist_option
@out_option
@click.pass_context
def leak_command(context, cells, named, at, process, prob, no_cache, workers, source, out):
    """Write the leakage of every state of the CELLS list, checked against discovery, at one corner."""
    if (named is None) == (at is None):
        raise click.UsageError("give exactly one of --corner and --at")
    if process is not None and at is None:
        raise click.UsageError("--process goes with --at; a --corner names its own process")
    options = settings(context, workers=workers, source=source, out=out)
    given = leakage.parse_probabilities(prob) if prob is not None else {}
    corner = kit.named_corner(named) if named is not None else kit.parse_at(at, process or "tt")
    names = kit.read_cell_list(cells)
    reference = announce(corner, "header")
    with lock.held(options["out"], command_line()):
        summary = leak.build(names, corner, options["source"], options["out"], options["workers"], given,
                             use_cache=not no_cache, plain=not sys.stderr.isatty(), command=command_line(),
                             reference=reference)
    for line in summary.warnings:
        click.echo(f"avers: warning: {line}", err=True)
    for error in summary.failed.values():
        click.echo(f"avers: error: {error}", err=True)
    if summary.failed:
        click.echo(f"nothing written to {summary.folder.resolve()}")
        click.echo(summary.line())
        sys.exit(1)
    count = len(summary.written)
    click.echo(f"wrote {(summary.folder / 'avers_leak.lib').resolve()} with {count} cell{'' if count == 1 else 's'}, "
               "avers_leak.json and report.md beside it")
    click.echo(summary.line())


@main.command("sweep")
@click.argument("cells", type=click.Path(path_type=Path))
@click.option("--vdd", default="1.4:1.95", show_default=True, help="supply range LO:HI in V")
@click.option("--temp", default="-40:125", show_default=True, help="temperature range LO:HI in C")
@click.option("--samples", type=int, default=40, show_default=True, help="training points, 16 to 400")
@click.option("--seed", type=int, default=7, show_default=True, help="seed of the Latin hypercubes and folds")
@click.option("--process", type=Process(), default="tt", show_default=True,
              help="process of the kit's shipped corners")
@click.option("--rounds", type=int, default=4, show_default=True,
              help="rounds of eight added points for a cell whose fold models disagree, 0 to 10")
@click.option("--no-cache", is_flag=True, help="run every deck again, and store what it gives")
@jobs_option
@netlist_option
@out_option
@click.pass_context
def sweep_command(context, cells, vdd, temp, samples, seed, process, rounds, no_cache, workers, source, out):
    """Fit delay, slew and leakage of the CELLS list over supply and temperature, and gate the fits."""
    from . import rounds as added, sample, sweep
    options = settings(context, workers=workers, source=source, out=out)
    box = sample.Box(sample.parse_range(vdd, "--vdd"), sample.parse_range(temp, "--temp"))
    design = sample.design(box, samples, seed)
    limit = added.check_limit(rounds)
    names = kit.read_cell_list(cells)
    reference = sweep.centre_reference(design, process)
    click.echo(f"reference corner {reference} (header and index grids) for the box's centre")
    extrapolation = sweep.box_extrapolation(box)
    if extrapolation:
        click.echo(f"avers: warning: the box is extrapolated: {extrapolation}", err=True)
    with lock.held(options["out"], command_line()):
        summary = sweep.run(names, design, process, options["source"], options["out"], options["workers"],
                            use_cache=not no_cache, plain=not sys.stderr.isatty(), command=command_line(),
                            reference=reference, limit=limit)
    for line in summary.warnings:
        click.echo(f"avers: warning: {line}", err=True)
    for key, reason in summary.misses:
        click.echo(f"avers: warning: {key} left out: {reason}", err=True)
    for line in summary.inversion_problems:
        click.echo(f"avers: warning: crossover check fails: {line}", err=True)
    click.echo(f"wrote {summary.folder.resolve()}: sweep.json, models.joblib, report.md and histograms.png")
    click.echo(summary.line())


@main.command("gate")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--pending", type=click.Path(path_type=Path), default=Path("signoff/pending"), show_default=True,
              help="the pending list whose rows name the left-out targets")
@click.option("--lib", "library", type=click.Path(path_type=Path), required=True,
              help="avers lib's Liberty at the sweep's reference corner")
def gate_command(folder, pending, library):
    """Gate a sweep's written models at its held-out points again, and check its rows and cross-checks."""
    from . import gate
    outcome = gate.run(folder, pending, library)
    for line in outcome.lines:
        click.echo(line)
    for problem in outcome.problems:
        click.echo(f"avers: error: {problem}", err=True)
    if outcome.problems:
        _fail(f"the sweep in {folder} fails its gate with {len(outcome.problems)} problems")
    click.echo(f"the sweep in {folder} passes its gate")


@main.command("predict")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--at", "at", required=True, help="supply and temperature, e.g. 1.55V,85C")
@click.option("--json", "as_json", is_flag=True, help="print JSON")
def predict_command(folder, at, as_json):
    """Print every fitted target of a sweep at one supply and temperature."""
    from . import predict
    vdd, temp = kit.parse_point(at, "point")
    prediction = predict.predict(folder, vdd, temp)
    if prediction["extrapolated"]:
        click.echo(f"avers: warning: {vdd:g} V, {temp:g} C is extrapolated: {prediction['extrapolation']}", err=True)
    click.echo(json.dumps(prediction, indent=1) if as_json else predict.text(prediction))
