import argparse
import sys
from pathlib import Path

import jinja2

from kotka_sizer import design as design_module

TEMPLATES = design_module.ROOT / "templates"

# template, output path relative to the root ({cell} is the cell's name)
RENDERED = [
    ("storage_cell.sp.j2", "cells/{cell}.spice"),
    ("write.sp.j2", "benches/write.sp"),
    ("boundary.sp.j2", "benches/boundary.sp"),
]


def um(value):
    return f"{value:g}u"


def environment(template_dir=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
        extensions=["jinja2.ext.do"],
    )


def render(design, template_name, template_dir=TEMPLATES):
    template = environment(template_dir).get_template(template_name)
    return template.render(um=um, **design)


def render_all(chosen=design_module.CHOSEN, root=design_module.ROOT, template_dir=TEMPLATES):
    design = design_module.load(chosen)
    written = []
    for template_name, output in RENDERED:
        path = Path(root) / output.format(cell=design["cell"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(design, template_name, template_dir))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kotka-sizer render", description="Render the cell and bench netlists from the chosen design point.")
    parser.add_argument("--chosen", default=str(design_module.CHOSEN), help="design point (TOML)")
    parser.add_argument("--root", default=str(design_module.ROOT), help="where cells/ and benches/ are written")
    args = parser.parse_args(argv)
    try:
        for path in render_all(args.chosen, args.root):
            print(f"wrote {path}")
    except design_module.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
