"""Cell netlists and testbenches from jinja2 templates."""

import argparse
from pathlib import Path

import jinja2

from meshsizer import sizing_file

TEMPLATES = Path(__file__).parent / "templates"


class NetlistError(RuntimeError):
    pass


def raise_error(message):
    raise NetlistError(message)


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.globals["raise_error"] = raise_error
    return env


def read_sizing(path):
    return sizing_file.read(path, NetlistError)


def read_noise(path):
    return sizing_file.read_json(path, ("sequences", "envelope", "ktc", "mim_density_typ", "cs1_typ_f"), NetlistError)


def fill(template_name, source, **values):
    try:
        return environment().get_template(template_name).render(source=str(source), **values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"{template_name} from {source}: {error}") from None


def cell(sizing_path, output):
    sizing = read_sizing(sizing_path)
    # cells of one kind, such as both OTAs, share a template
    text = fill(f"{sizing.get('template', sizing['cell'])}.spice.j2", sizing_path, **sizing)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return output


def bench(name, sizing_path, output, **values):
    sizing = read_sizing(sizing_path)
    values.setdefault("standalone", False)
    text = fill(f"{name}.sp.j2", sizing_path, sizing=sizing, **values)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return output


def deck(name, source, output, **values):
    """A testbench from its template alone, for benches that take their values from another sizing file."""
    text = fill(f"{name}.sp.j2", source, **values)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return output


def main():
    parser = argparse.ArgumentParser(description="write a cell netlist or a testbench")
    parser.add_argument("sizing")
    parser.add_argument("output")
    parser.add_argument("--bench")
    parser.add_argument("--noise", help="the input-referred noise sources that the bench carries")
    args = parser.parse_args()
    if args.noise and not args.bench:
        parser.error("--noise needs --bench")
    if args.bench:
        values = {"noise": read_noise(args.noise)} if args.noise else {}
        bench(args.bench, args.sizing, args.output, **values)
    else:
        cell(args.sizing, args.output)


if __name__ == "__main__":
    main()
