"""Checks the make variables of the user targets before anything runs."""

import re
import sys

CORNERS = ("tt", "ss", "ff")
NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)$")


def number(name, text, low, high):
    if not NUMBER.match(text):
        raise ValueError("%s=%s is not a number" % (name, text))
    value = float(text)
    if not low <= value <= high:
        raise ValueError("%s=%s is outside %g to %g" % (name, text, low, high))
    return value


def corner(text):
    if text not in CORNERS:
        raise ValueError("CORNER=%s is not one of %s" % (text, ", ".join(CORNERS)))


def temp(text):
    number("TEMP", text, -40, 85)


def pin(text):
    number("PIN", text, -30, 20)


def sweep(text, model=False):
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError("SWEEP=%s is not start:stop:step in dBm" % text)
    start, stop, step = (number("SWEEP", part, -40, 20) for part in parts)
    if step <= 0 or stop < start:
        raise ValueError("SWEEP=%s must rise from start to stop by a positive step" % text)
    # the model runs a point in a fraction of a second, the transistors in minutes
    most = 601 if model else 61
    if (stop - start) / step + 1 > most:
        raise ValueError("SWEEP=%s has more than %d points" % (text, most))


def code(text):
    if text == "auto":
        return
    if not re.match(r"^\d+$", text) or int(text) > 15:
        raise ValueError("CODE=%s is neither auto nor a trim code 0 to 15" % text)


def model(text):
    if text not in ("0", "1"):
        raise ValueError("MODEL=%s is neither 0 (transistors) nor 1 (the model)" % text)


CHECKS = {"CORNER": corner, "TEMP": temp, "PIN": pin, "SWEEP": sweep, "CODE": code, "MODEL": model}


def main(argv):
    try:
        values = {}
        for argument in argv:
            name, _, value = argument.partition("=")
            if name not in CHECKS:
                raise ValueError("unknown variable %s" % name)
            values[name] = value
        if "MODEL" in values:
            model(values["MODEL"])
        for name, value in values.items():
            if name == "SWEEP":
                sweep(value, model=values.get("MODEL") == "1")
            else:
                CHECKS[name](value)
    except ValueError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
