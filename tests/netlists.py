"""Device lines of SPICE netlists"""

import re

NUMBER = re.compile(r"^([-+0-9.eE]+)u?$")


def _value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a size in um: {text!r}")
    return float(match[1])


def devices(text, model):
    """Each instance of model as (name, nets, parameters), with w and l in um."""
    lines, found = [], []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or model not in words:
            continue
        position = words.index(model)
        parameters = {}
        for word in words[position + 1:]:
            key, _, value = word.partition("=")
            if key.lower() in ("w", "l"):
                parameters[key.lower()] = _value(value)
        if set(parameters) != {"w", "l"}:
            raise ValueError(f"{words[0]} has no w and l")
        found.append((words[0], words[1:position], parameters))
    return found


def width_by_gate(text, model):
    """Total width of model's devices at each gate net."""
    totals = {}
    for _, nets, parameters in devices(text, model):
        totals[nets[1]] = totals.get(nets[1], 0.0) + parameters["w"]
    return totals
