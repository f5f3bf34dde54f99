# ==============================================================================
# switchlevel.py    Switch-level evaluation of a topology
# ==============================================================================

from itertools import product

from safebody.functions import function_of

HIGH, LOW, UNKNOWN = 1, 0, None


def _conducts(device, values):
    gate = values.get(device.gate, UNKNOWN)
    if gate is UNKNOWN:
        return UNKNOWN
    return gate == HIGH if device.polarity == "n" else gate == LOW


def evaluate(topology, vector, limit=64):
    """Net values for one input VECTOR, or None where a net floats or fights.

    Each pass drives a net from every conducting device that joins it to a
    known net; a net reached by both levels is a fight and stays unknown.
    The passes stop when nothing changes, or after LIMIT passes, which is an
    error.
    """
    fixed = {"VDD": HIGH, "VSS": LOW}
    for name in topology.inputs:
        fixed[name] = int(vector[name])
    values = dict(fixed)
    for _ in range(limit):
        drive = {}
        for d in topology.devices:
            if _conducts(d, values) is not True:
                continue
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                if a in fixed:
                    continue
                level = values.get(b, UNKNOWN)
                if level is not UNKNOWN:
                    drive.setdefault(a, set()).add(level)
        new = dict(fixed)
        for net, levels in drive.items():
            new[net] = levels.pop() if len(levels) == 1 else UNKNOWN
        if new == values:
            return values
        values = new
    raise RuntimeError(f"{topology.name}: switch-level evaluation did not settle in {limit} passes")


def mismatches(topology):
    """Rows where the topology's outputs differ from its function table."""
    function = function_of(topology.family)
    if function is None:
        return []
    if tuple(function.inputs) != tuple(topology.inputs) or tuple(function.outputs) != tuple(topology.outputs):
        return [("pins", f"function {function.inputs}->{function.outputs}, "
                         f"topology {topology.inputs}->{topology.outputs}")]
    found = []
    for bits in product("01", repeat=len(function.inputs)):
        vector = dict(zip(function.inputs, bits))
        values = evaluate(topology, vector)
        for output in function.outputs:
            want = function.value(output, vector)
            got = values.get(output, UNKNOWN)
            if got != want:
                found.append(("".join(bits), f"{output} is {got}, the table says {want}"))
    return found
