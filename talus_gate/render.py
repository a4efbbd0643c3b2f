# ---------------------------------------------------------------------------
# render.py : Jinja2 rendering of netlists, benches and scripts
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2


def environment(root):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(root) / "templates")),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
        lstrip_blocks=False,
    )


def render(root, template, **context):
    return environment(root).get_template(template).render(**context)
