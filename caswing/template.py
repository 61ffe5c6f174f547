import jinja2

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("caswing", "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name: str, **values) -> str:
    return _environment.get_template(name).render(**values)
