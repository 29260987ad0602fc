"""Edits of SPICE netlists for the loop and noise benches"""


class NetlistError(Exception):
    pass


def joined_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """(name, nodes, model, rest) of an element line, rest being its parameters as written.

    A subcircuit instance or a kit device (X) has its nodes up to the model, which is the last word
    before the first parameter; R, C and L have two nodes and keep the value in rest."""
    words = line.split()
    head = words[0][0].lower()
    if head == "x":
        count = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if count < 3:
            raise NetlistError(f"an instance needs nodes and a model: {line.strip()}")
        rest = line.split(None, count)[count] if count < len(words) else ""
        return words[0], words[1:count - 1], words[count - 1], rest
    if head in "rcl" and len(words) >= 4:
        return words[0], words[1:3], None, line.split(None, 3)[3]
    raise NetlistError(f"not an element these edits read: {line.strip()}")


def written(name, nodes, model, rest):
    return " ".join([name, *nodes, *([model] if model else []), *([rest] if rest else [])])


def is_mos(model):
    return model is not None and "fet" in model.lower()


def definitions(lines):
    """Each subcircuit's name to (ports, body lines); a name defined twice must be defined alike."""
    found, current, body = {}, None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"subcircuit {words[1]} has parameters, which these edits don't read")
            current, body = words[1], []
            ports = words[2:]
        elif head == ".ends" and current is not None:
            if current in found and found[current] != (ports, body):
                raise NetlistError(f"subcircuit {current} is defined twice, differently")
            found[current] = (ports, body)
            current = None
        elif current is not None:
            body.append(line)
    return found


def expanded(body, known, prefix="", mapping=None):
    """Body lines with every instance of a known subcircuit replaced by its own lines.

    An inner net takes the instance's name and an underscore in front (xamp_store_out), as Magic
    names it in an extracted cell, so that one bench reads both netlists."""
    mapping = mapping or {}
    out = []
    for line in body:
        name, nodes, model, rest = element(line)
        nodes = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
        if model in known:
            ports, inner = known[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{name} has {len(nodes)} nodes, and {model} has {len(ports)} ports")
            if rest.strip():
                raise NetlistError(f"{name} passes parameters to {model}, which these edits don't read")
            out += expanded(inner, known, f"{prefix}{name}_", dict(zip(ports, nodes)))
        else:
            out.append(written(name[0] + prefix + name if prefix else name, nodes, model, rest))
    return out


def flatten(text, cell):
    """The netlist with cell's instances of the netlist's own subcircuits expanded in place.

    A flat cell, as the extraction writes it, comes back with its lines joined and nothing else changed."""
    lines = joined_lines(text)
    known = definitions(lines)
    if cell not in known:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    out, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            out.append(line)
            out += expanded(known[cell][1], known)
        elif inside and words and words[0].lower() == ".ends":
            inside = False
            out.append(line)
        elif not inside:
            out.append(line)
    return "\n".join(out) + "\n"


def split_gates(text, cell, net, gate):
    """The netlist with the MOS gates on net in every definition of cell moved to the net gate.

    net (when it is not a port already) and gate are appended to the cell's ports, so that a bench
    can place a source between them. NetlistError when cell is missing or no gate sits on net."""
    lines, inside, header, moved = [], False, False, 0
    for line in joined_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            added = [gate] if net in words[2:] else [net, gate]
            line = " ".join([line, *added])
            inside = header = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Xx":
            name, nodes, model, rest = element(line)
            if is_mos(model) and len(nodes) == 4 and nodes[1] == net:
                nodes[1] = gate
                line = written(name, nodes, model, rest)
                moved += 1
        lines.append(line)
    if not header:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if not moved:
        raise NetlistError(f"no gate on {net} in {cell}")
    return "\n".join(lines) + "\n", moved


def replaced(text, cell, instances, lines_in_place):
    """The netlist with named instances in cell replaced by other lines, for a bench's own edits."""
    out, inside, found = [], False, set()
    for line in joined_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0] in instances:
            found.add(words[0])
            out.append(lines_in_place[words[0]])
            continue
        out.append(line)
    if missing := sorted(set(instances) - found):
        raise NetlistError(f"no instance {', '.join(missing)} in {cell}")
    return "\n".join(out) + "\n"

