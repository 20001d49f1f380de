import dataclasses

import jinja2

environment = jinja2.Environment(loader=jinja2.PackageLoader("jalquad", "emit/templates"), keep_trailing_newline=True,
                                 undefined=jinja2.StrictUndefined)


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: tuple = ()


def microns(nm):
    return f"{nm / 1000:g}"


def subckt(name, pins, elements):
    return environment.get_template("subckt.j2").render(name=name, pins=pins, elements=elements)
