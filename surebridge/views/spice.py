"""SPICE subcircuit writer"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
COMMAND = "make netlists"


def _num(value):
    return f"{value:.6g}"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["num"] = _num
    return env


def subckt(primitive):
    """The SPICE subcircuit of a primitive, ports in the cell's order."""
    template = environment().get_template("subckt.spice.j2")
    return template.render(name=primitive.name, ports=primitive.ports,
                           devices=primitive.devices, command=COMMAND)


def write(primitive, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(subckt(primitive))
