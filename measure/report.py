import keyword

from .checks import real_scalar
from .errors import InputError


def figure_line(name, value):
    if not isinstance(name, str) or not name.isidentifier() or keyword.iskeyword(name):
        raise InputError(f"figure name {name!r} is not an identifier")
    value = real_scalar(name, value)
    return f"{name} = {value:.6g}"


def print_figure(name, value):
    line = figure_line(name, value)
    print(line, flush=True)
    return line
