from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def um(value):
    """A size in um as SPICE text, on the 10 nm grid."""
    return f"{round(value, 3):g}u"


_environment.filters["um"] = um


def render(template, **values):
    return _environment.get_template(template).render(**values)
