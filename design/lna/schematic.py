"""Renders the LNA's schematic from its template and sizes."""

import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SIZES = HERE / "sizes.toml"


class Sizes(dict):
    """Nested sizes whose keys read as attributes in the template."""

    def __getattr__(self, key):
        try:
            value = self[key]
        except KeyError:
            raise AttributeError(f"sizes have no {key}") from None
        return Sizes(value) if isinstance(value, dict) else value


def load(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def render(sizes, folders=()):
    loader = jinja2.FileSystemLoader([str(folder) for folder in folders] + [str(HERE)])
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("lna.spice.j2").render(s=Sizes(sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "spice" / "lna.spice")
    options = parser.parse_args(argv)
    text = render(load(options.sizes))
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    sys.exit(main())
