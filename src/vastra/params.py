"""Reader of the committed SPICE .param files that hold a cell's sizes."""
import re
from pathlib import Path


class ParamError(Exception):
    """A missing or unreadable .param file."""


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such .param file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if not text.lower().startswith(".param"):
            raise ParamError(f"{path}:{number}: not a .param line: {text}")
        body = text[len(".param"):].strip()
        found = ASSIGNMENT.findall(body)
        if not found or ASSIGNMENT.sub("", body).strip():
            raise ParamError(f"{path}:{number}: cannot read '{body}' as name=number pairs")
        for name, value in found:
            values[name] = float(value)
    if not values:
        raise ParamError(f"{path}: holds no .param line")
    return values


def read_param_lines(path):
    """The .param values of a SPICE include that holds other statements too, such as the bias
    include with its reference subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such include")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):].strip()
        found = ASSIGNMENT.findall(body)
        if not found or ASSIGNMENT.sub("", body).strip():
            raise ParamError(f"{path}:{number}: cannot read '{body}' as name=number pairs")
        values.update((name, float(value)) for name, value in found)
    if not values:
        raise ParamError(f"{path}: holds no .param line")
    return values


def cell_counts(params, cells):
    """The unit counts of the cells 0 to cells - 1 in a sizes file's parameters, and the names of
    those it lacks, whose counts read as 0."""
    names = [f"cell{index}_units" for index in range(cells)]
    return [int(params.get(name, 0)) for name in names], [name for name in names
                                                          if name not in params]
