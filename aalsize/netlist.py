import jinja2

from aalsize.spec import ROOT

TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)
