"""Figures that a run printed, read back for the plots."""
import re


class PlotError(Exception):
    pass


def printed(path, names):
    """The named figures of a log, each printed exactly once as 'name = number'."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{path}: {len(found)} lines of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number: {found[0]}") from None
    return values
