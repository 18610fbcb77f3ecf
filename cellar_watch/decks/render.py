"""Dumb templates with explicit parameters.

A template is a plain file (SPICE deck, Tcl or Yosys script) whose parameters are
written ``@name@``.  Rendering refuses an undefined parameter (named in the file
but not given) and an unused one (given but not named), so a deck never runs
with a silent default.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

_PARAM = re.compile(r"@([A-Za-z_][A-Za-z0-9_]*)@")


class TemplateError(ValueError):
    pass


TEMPLATES = Path(__file__).resolve().parent / "templates"


def template_path(name: str) -> Path:
    """A characterisation deck template by file name (cellar_watch/decks/templates)."""
    return TEMPLATES / name


def render_text(text: str, params: dict, source: str = "<template>") -> str:
    named = set(_PARAM.findall(text))
    given = set(params)
    if named - given:
        raise TemplateError(f"{source}: undefined parameter(s) {sorted(named - given)}")
    if given - named:
        raise TemplateError(f"{source}: unused parameter(s) {sorted(given - named)}")
    return _PARAM.sub(lambda m: str(params[m.group(1)]), text)


def render(name_or_path: str | Path, params: dict) -> str:
    """Render a template of the package (by file name) or any template path."""
    path = Path(name_or_path)
    if not path.is_absolute() and not path.exists():
        path = template_path(str(name_or_path))
    return render_text(path.read_text(), params, str(path))


def write_run(run_dir: Path, name: str, template: str | Path, params: dict) -> Path:
    """Render into a run folder, keeping the parameters beside the result."""
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / name
    out.write_text(render(template, params))
    (run_dir / f"{name}.params.json").write_text(json.dumps(params, indent=1, sort_keys=True, default=str))
    return out
