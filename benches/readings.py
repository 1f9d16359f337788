import math
import os


class InputError(Exception):
    pass


def environment(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise InputError(f"{name} is not set")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{what} is not finite: {text!r}")
    return value
