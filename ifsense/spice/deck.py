# Deck templates

from functools import lru_cache
from pathlib import Path

import jinja2

from ifsense import kit

TEMPLATES = Path(__file__).resolve().parent / "templates"


@lru_cache(maxsize=None)
def environment(folder=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def stamp():
    """Name the simulator and the models, so that a kit change misses the cache."""
    return [f"* ngspice: {kit.ngspice_version()}", f"* models: sha256 {kit.models_hash()}"]


def render(template, folder=TEMPLATES, **values):
    """Render a template and put the stamp lines right after its title line."""
    text = environment(Path(folder)).get_template(template).render(**values)
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise jinja2.TemplateError(f"{template}: the first line must be a title comment")
    return "\n".join([title, *stamp(), body])
