import re


class FigureError(RuntimeError):
    pass


NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def _printed(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if not found:
        raise FigureError(f"no line '{name} = ...'")
    if len(found) > 1:
        raise FigureError(f"'{name}' is printed {len(found)} times")
    return found[0]


def read_count(text, name):
    """The count printed once as 'name = K'; anything but a whole number raises."""
    value = _printed(text, name)
    if not re.fullmatch(r"\d+", value):
        raise FigureError(f"'{name} = {value}' is not a count")
    return int(value)


def read_number(text, name):
    """The number printed once as 'name = X'."""
    value = _printed(text, name)
    if not re.fullmatch(NUMBER, value):
        raise FigureError(f"'{name} = {value}' is not a number")
    return float(value)


def last_match(text, pattern, what):
    """The first group of the last line that matches, as a number."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FigureError(f"no {what} found")
    value = found[-1]
    if not re.fullmatch(NUMBER, value):
        raise FigureError(f"{what} '{value}' is not a number")
    return float(value)
