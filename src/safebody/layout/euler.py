# ==============================================================================
# euler.py    Aligned Euler trails of the pull networks
# ==============================================================================

from dataclasses import dataclass

from safebody.circuits import SUPPLIES

# Each stage's search stops after this many complete arrangements.
ARRANGEMENT_LIMIT = 400


# ------------------------------------------------------------------------------
# Trails
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    """One device walked from the net on its left to the net on its right."""
    device:  object
    left:    str
    right:   str

    @property
    def key(self):
        """What a step of the other row must share to line up with it."""
        d = self.device
        return (d.gate, d.length, d.fingers)

    @property
    def nets(self):
        """Net of the region after each finger, the last one equal to RIGHT."""
        d = self.device
        other = d.drain if self.left == d.source else d.source
        return [other if finger % 2 == 0 else self.left for finger in range(d.fingers)]

    def reversed(self):
        return Step(self.device, self.right, self.left)


@dataclass(frozen=True)
class Trail:
    """Devices that share diffusion, left to right."""
    steps: tuple

    @property
    def start(self):
        return self.steps[0].left

    @property
    def end(self):
        return self.steps[-1].right

    @property
    def nets(self):
        """Net of each diffusion region, left to right, fingers included."""
        nets = [self.start]
        for step in self.steps:
            nets += step.nets
        return nets

    def reversed(self):
        return Trail(tuple(s.reversed() for s in reversed(self.steps)))


@dataclass(frozen=True)
class Piece:
    """A pocket trail and a ring trail whose gates line up, either may be None."""
    n: Trail | None
    p: Trail | None

    def reversed(self):
        return Piece(self.n.reversed() if self.n else None, self.p.reversed() if self.p else None)

    def ends(self, side):
        """Nets at one end of each row, None where the row is empty."""
        pick = (lambda t: t.start) if side == "left" else (lambda t: t.end)
        return (pick(self.n) if self.n else None, pick(self.p) if self.p else None)


def _walk(device):
    """Left and right nets of a device walked source first."""
    right = device.drain if device.fingers % 2 == 1 else device.source
    return device.source, right


def _steps_from(device, net):
    """Ways to walk DEVICE starting at NET."""
    source, far = _walk(device)
    found = []
    if source == net:
        found.append(Step(device, source, far))
    if far == net and far != source:
        found.append(Step(device, far, source))
    return found


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def stages(devices):
    """Devices joined through a source or drain net other than a supply."""
    parent = {d.name: d.name for d in devices}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for d in devices:
        for net in (d.source, d.drain):
            if net in SUPPLIES:
                continue
            if net in by_net:
                parent[find(d.name)] = find(by_net[net])
            else:
                by_net[net] = d.name
    groups = {}
    for d in devices:
        groups.setdefault(find(d.name), []).append(d)
    return list(groups.values())


# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------

def arrangements(n_devices, p_devices, limit=ARRANGEMENT_LIMIT):
    """Ways to cover both networks with pieces whose gates line up.

    A piece grows while an unused pocket device and an unused ring device
    with the same gate continue both trails; when none does, a new piece
    starts. Devices left over on one side form one-sided pieces. Only the
    arrangements with the fewest pieces are returned, each once.
    """
    found = {}
    count = [0]

    def close(pieces, n_left, p_left):
        for rest in _one_sided(n_left, "n"):
            for more in _one_sided(p_left, "p"):
                arrangement = tuple(sorted((_canonical(x) for x in pieces + rest + more), key=repr))
                found.setdefault(arrangement, None)
                count[0] += 1
                if count[0] >= limit:
                    return True
        return False

    def grow(pieces, n_steps, p_steps, n_left, p_left):
        extended = False
        for n_device in sorted(n_left, key=lambda d: d.name):
            for p_device in sorted(p_left, key=lambda d: d.name):
                for n_step in _steps_from(n_device, n_steps[-1].right):
                    for p_step in _steps_from(p_device, p_steps[-1].right):
                        if n_step.key != p_step.key:
                            continue
                        extended = True
                        if grow(pieces, n_steps + [n_step], p_steps + [p_step],
                                n_left - {n_device}, p_left - {p_device}):
                            return True
        if extended:
            return False
        piece = Piece(Trail(tuple(n_steps)), Trail(tuple(p_steps)))
        return start(pieces + [piece], n_left, p_left)

    def start(pieces, n_left, p_left):
        pairs = [(a, b) for a in sorted(n_left, key=lambda d: d.name)
                 for b in sorted(p_left, key=lambda d: d.name)
                 if (a.gate, a.length, a.fingers) == (b.gate, b.length, b.fingers)]
        if not pairs:
            return close(pieces, n_left, p_left)
        for n_device, p_device in pairs:
            for n_step in (Step(n_device, *_walk(n_device)), Step(n_device, *_walk(n_device)).reversed()):
                for p_step in (Step(p_device, *_walk(p_device)), Step(p_device, *_walk(p_device)).reversed()):
                    if grow(pieces, [n_step], [p_step], n_left - {n_device}, p_left - {p_device}):
                        return True
        return False

    start([], frozenset(n_devices), frozenset(p_devices))
    least = min(len(a) for a in found)
    return [a for a in found if len(a) == least]


def _one_sided(devices, side):
    """Euler trails of the devices left on one side, as pieces."""
    if not devices:
        return [[]]
    trails = euler_trails(devices)
    pieces = [Piece(t, None) if side == "n" else Piece(None, t) for t in trails]
    return [pieces]


def _canonical(piece):
    """One of a piece and its mirror, the same for both."""
    other = piece.reversed()
    return min(piece, other, key=repr)


def euler_trails(devices):
    """Fewest trails that walk every device once, through its source and drain.

    Odd nodes are paired by virtual edges, in name order, and the Euler
    circuit through the virtual edges is cut at them.
    """
    remaining = sorted(devices, key=lambda d: d.name)
    trails = []
    while remaining:
        component = _component(remaining)
        trails += _component_trails(component)
        remaining = [d for d in remaining if d not in component]
    return trails


def _component(devices):
    first = devices[0]
    nets = set(_walk(first))
    members = [first]
    changed = True
    while changed:
        changed = False
        for d in devices:
            if d not in members and nets & set(_walk(d)):
                members.append(d)
                nets |= set(_walk(d))
                changed = True
    return members


def _component_trails(devices):
    degree = {}
    for d in devices:
        for net in _walk(d):
            degree[net] = degree.get(net, 0) + 1
    odd = sorted(net for net, count in degree.items() if count % 2)
    virtual = [(odd[i], odd[i + 1]) for i in range(0, len(odd), 2)]
    edges = [("device", d, *_walk(d)) for d in devices]
    edges += [("virtual", None, a, b) for a, b in virtual]
    start = odd[0] if odd else _walk(devices[0])[0]
    circuit = _hierholzer(edges, start)
    trails, steps = [], []
    for kind, device, left, right in circuit:
        if kind == "virtual":
            if steps:
                trails.append(Trail(tuple(steps)))
            steps = []
        else:
            steps.append(Step(device, left, right))
    if steps:
        if trails and virtual and circuit[0][0] != "virtual" and circuit[-1][0] != "virtual":
            trails[0] = Trail(tuple(steps) + trails[0].steps)
        else:
            trails.append(Trail(tuple(steps)))
    return trails


def _hierholzer(edges, start):
    """Euler circuit or trail over EDGES from START, as oriented edges."""
    unused = list(range(len(edges)))
    stack = [(start, None)]
    circuit = []
    while stack:
        net, via = stack[-1]
        choice = next((i for i in unused if net in edges[i][2:]), None)
        if choice is None:
            stack.pop()
            if via is not None:
                circuit.append(via)
            continue
        unused.remove(choice)
        kind, device, a, b = edges[choice]
        other = b if a == net else a
        stack.append((other, (kind, device, net, other)))
    return list(reversed(circuit))
