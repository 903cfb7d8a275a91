"""Merges series poly resistor segments of an extracted netlist, keeping each chain's two ends.

A net is merged away when exactly two segment ends meet there and nothing else does but
parasitic capacitors: no other device, no port, no body. The segments between a chain's first
and last one become one instance of the summed length, which keeps the resistance and the
model's own body capacitance. The model puts half of that capacitance on each terminal, so the
end segments stay as drawn: merged whole, a 1200 um chain would load its port nets with 22 fF
that the drawn line hides behind its first segment. An end on the body net merges too, since
the capacitance put there is shorted. Each parasitic capacitor on a merged net moves to the
nearer end of the merged instance, by length. One whose two ends land on the same net carries
no current and is dropped, and the count is written in the output.
"""

import argparse
import sys

RESISTOR_MODELS = ("sky130_fd_pr__res_xhigh_po_",)
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4, "q": 3}


class Element:
    def __init__(self, name, nodes, model, params, text):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.text = text

    @property
    def kind(self):
        return self.name[0].lower()

    def is_segment(self):
        return (self.kind == "x" and self.model.startswith(RESISTOR_MODELS)
                and len(self.nodes) == 3 and "l" in self.params
                and float(self.params.get("m", "1")) == 1.0
                and float(self.params.get("mult", "1")) == 1.0)

    def length(self):
        return float(self.params["l"])

    def others(self):
        # everything but the length, which is what segments of one chain must share
        return (self.model, self.nodes[2],
                tuple(sorted((key, value) for key, value in self.params.items() if key != "l")))


def parse_element(text):
    fields = text.split()
    name = fields[0]
    kind = name[0].lower()
    words = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if kind == "x":
        if len(words) < 2:
            raise ValueError("instance without nodes or subcircuit: %s" % text)
        return Element(name, words[:-1], words[-1], params, text)
    if kind not in NODE_COUNTS:
        raise ValueError("element of an unknown kind: %s" % text)
    count = NODE_COUNTS[kind]
    if len(words) < count:
        raise ValueError("element with too few nodes: %s" % text)
    model = words[count] if len(words) > count else ""
    return Element(name, words[:count], model, params, text)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def chains_of(ports, elements):
    """Inner parts of series chains, as lists of (segment, near node, far node)."""
    ends = {}
    touched = set(ports)
    for element in elements:
        if element.kind == "c":
            continue
        if element.is_segment():
            for node in element.nodes[:2]:
                ends.setdefault(node, []).append(element)
            touched.add(element.nodes[2])
        else:
            touched.update(element.nodes)

    def inner(node):
        pair = ends.get(node, [])
        if node in touched or len(pair) != 2 or pair[0] is pair[1]:
            return False
        return pair[0].others() == pair[1].others()

    chains = []
    used = set()
    for element in elements:
        if not element.is_segment() or element.name in used:
            continue
        if element.nodes[0] == element.nodes[1]:
            continue

        # walk back to the chain's first end
        start, node, seen = element, element.nodes[0], {element.name}
        while inner(node):
            previous = ends[node][0] if ends[node][1] is start else ends[node][1]
            if previous.name in seen:
                break
            seen.add(previous.name)
            start = previous
            node = start.nodes[0] if start.nodes[1] == node else start.nodes[1]
        if start.name in used:
            continue

        # then forward to its last end
        chain, near, segment = [], node, start
        while True:
            far = segment.nodes[1] if segment.nodes[0] == near else segment.nodes[0]
            chain.append((segment, near, far))
            used.add(segment.name)
            if not inner(far):
                break
            following = ends[far][0] if ends[far][1] is segment else ends[far][1]
            if following.name in used:
                break
            segment, near = following, far

        # a closed ring would merge into a shorted resistor
        if chain[0][1] == chain[-1][2]:
            continue
        body = chain[0][0].nodes[2]
        first = 0 if chain[0][1] == body else 1
        last = len(chain) if chain[-1][2] == body else len(chain) - 1
        if last - first > 1:
            chains.append(chain[first:last])
    return chains


def merge_subcircuit(ports, body):
    """Returns the merged lines of one subcircuit's body and (segments, resistors, dropped, dropped_f)."""
    elements = []
    for line in body:
        stripped = line.strip()
        if stripped and not stripped.startswith(("*", ".")):
            elements.append(parse_element(stripped))
    chains = chains_of(ports, elements)

    moved = {}
    merged = {}
    removed = set()
    for chain in chains:
        total = sum(segment.length() for segment, _, _ in chain)
        first, last = chain[0][1], chain[-1][2]
        position = 0.0
        for segment, _, far in chain[:-1]:
            position += segment.length()
            moved[far] = first if position <= total / 2 else last
        head = chain[0][0]
        merged[head.name] = (first, last, head, total)
        removed.update(segment.name for segment, _, _ in chain[1:])

    out = []
    dropped = 0
    dropped_f = 0.0
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith(("*", ".")):
            out.append(line)
            continue
        element = parse_element(stripped)
        if element.name in removed:
            continue
        if element.name in merged:
            first, last, head, total = merged[element.name]
            params = " ".join("%s=%s" % (key, value) for key, value in head.params.items()
                              if key != "l")
            text = "%s %s %s %s %s l=%s" % (head.name, first, last, head.nodes[2], head.model,
                                            format_length(total))
            out.append(text + (" " + params if params else ""))
            continue
        if element.kind == "c":
            nodes = [moved.get(node, node) for node in element.nodes]
            if nodes[0] == nodes[1]:
                dropped += 1
                dropped_f += capacitance(element)
                continue
            fields = stripped.split()
            fields[1:3] = nodes
            out.append(" ".join(fields))
            continue
        out.append(line)
    segments = sum(len(chain) for chain in chains)
    return out, (segments, len(chains), dropped, dropped_f)


def format_length(value):
    return ("%.6f" % value).rstrip("0").rstrip(".")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitance(element):
    fields = element.text.split()
    word = fields[3] if len(fields) > 3 and "=" not in fields[3] else element.params.get("c", "")
    word = word.lower()
    try:
        return float(word)
    except ValueError:
        if word and word[-1] in SUFFIXES:
            return float(word[:-1]) * SUFFIXES[word[-1]]
        raise ValueError("capacitor without a value: %s" % element.text) from None


def merge_netlist(text):
    """Merged netlist text and a summary line."""
    lines = logical_lines(text)
    out = []
    totals = [0, 0, 0, 0.0]
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            ports = [field for field in line.split()[2:] if "=" not in field]
            end = index + 1
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise ValueError("subcircuit %s has no .ends" % line.split()[1])
            body, counts = merge_subcircuit(ports, lines[index + 1:end])
            out.append(line)
            out.extend(body)
            out.append(lines[end])
            totals = [total + count for total, count in zip(totals, counts)]
            index = end + 1
            continue
        out.append(line)
        index += 1
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("the netlist holds no subcircuit")
    summary = ("%d resistor segments merged into %d instances; %d capacitors across merged "
               "nets dropped (%.4g fF)" % (totals[0], totals[1], totals[2], totals[3] * 1e15))
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        text, summary = merge_netlist(handle.read())
    lines = text.splitlines(True)
    # the summary goes below the title line
    lines.insert(1, "* %s\n" % summary)
    with open(args.merged, "w") as handle:
        handle.writelines(lines)
    print("%s: %s" % (args.merged, summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
