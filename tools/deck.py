"""Filling a bench deck from benches/ for one run."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def number(value):
    return value if isinstance(value, str) else "%.9g" % value


def fill_deck(template, params, includes, elements=(), extra=()):
    """A bench deck with its .param lines set, signoff's includes after the title, elements
    replaced by name and extra lines ahead of .control.

    ngspice resolves an include against its working directory, which is the run folder, so the
    deck's includes, written from the project's root, are made absolute. A parameter, element or
    extra line that the deck has no place for fails.
    """
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[:1] in (".", "*", "+"):
        raise ValueError("the deck has no title line")
    replacements = {}
    for line in elements:
        replacements[line.split()[0].lower()] = line
    values = dict(params)
    filled = [lines[0]] + [".include %s" % path for path in includes]
    placed = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and len(words) == 2 and not os.path.isabs(words[1]):
            line = ".include %s" % os.path.join(ROOT, words[1])
        elif keyword == ".param" and len(words) == 2 and "=" in words[1]:
            name = words[1].split("=")[0]
            if name in values:
                line = ".param %s=%s" % (name, number(values.pop(name)))
        elif keyword in replacements:
            line = replacements.pop(keyword)
        elif keyword == ".control" and not placed:
            filled.extend(extra)
            placed = True
        filled.append(line)
    if values:
        raise ValueError("the deck has no .param line for %s" % ", ".join(sorted(values)))
    if replacements:
        raise ValueError("the deck has no element %s" % ", ".join(sorted(replacements)))
    if extra and not placed:
        raise ValueError("the deck has no .control section to put extra lines ahead of")
    return "\n".join(filled) + "\n"
