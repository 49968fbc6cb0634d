import re
from decimal import Decimal

SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model, params, where):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.where = where  # file:line, for messages


class Subckt:
    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.devices = {}
        self.where = where


def value(text, where=""):
    """A SPICE number with an optional SI suffix, as an exact Decimal in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    return Decimal(match.group(1)).scaleb(SUFFIXES.get(match.group(2), 0))


def microns(text, where=""):
    """A size in um, which must be positive."""
    number = value(text, where)
    if number <= 0:
        raise NetlistError(f"{where}: the size {text} is not positive")
    return float(number.scaleb(6))


# LINES
def logical_lines(path):
    """Lines with comments removed and `+` continuations joined, each with its first line number."""
    joined = []
    with open(path) as source:
        for number, raw in enumerate(source, 1):
            line = raw.split(";", 1)[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not joined:
                    raise NetlistError(f"{path}:{number}: continuation with no line before it")
                joined[-1][1] += " " + stripped[1:]
                continue
            joined.append([number, stripped])
    for number, line in joined:
        yield f"{path}:{number}", re.sub(r"\s*=\s*", "=", line.lower()).split()


def split_params(fields, where):
    nets, params = [], {}
    for field in fields:
        if "=" in field:
            name, text = field.split("=", 1)
            if not name or not text or name in params:
                raise NetlistError(f"{where}: bad parameter {field!r}")
            params[name] = text
        elif params:
            raise NetlistError(f"{where}: net {field!r} after the parameters")
        else:
            nets.append(field)
    return nets, params


# FILES
def read(paths):
    """Every subcircuit in the files, by name."""
    subckts = {}
    for path in paths:
        current = None
        for where, fields in logical_lines(path):
            card = fields[0]
            if card == ".subckt":
                if current:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                names, defaults = split_params(fields[1:], where)
                if not names:
                    raise NetlistError(f"{where}: .subckt with no name")
                if names[0] in subckts:
                    raise NetlistError(f"{where}: {names[0]} is defined twice")
                current = Subckt(names[0], names[1:], defaults, where)
            elif card == ".ends":
                if not current:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                subckts[current.name] = current
                current = None
            elif card.startswith("x") and current:
                nets, params = split_params(fields[1:], where)
                if len(nets) < 2:
                    raise NetlistError(f"{where}: {card} has no nets or no model")
                if card in current.devices:
                    raise NetlistError(f"{where}: {card} appears twice in {current.name}")
                current.devices[card] = Device(card, nets[:-1], nets[-1], params, where)
            else:
                raise NetlistError(f"{where}: cannot read {' '.join(fields)!r}; only subcircuits of X instances are read")
        if current:
            raise NetlistError(f"{path}: {current.name} has no .ends")
    return subckts


def resolve(text, params, where):
    """A device parameter, with a {name} reference taken from the instance's parameters."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if not match:
        return text
    if match.group(1) not in params:
        raise NetlistError(f"{where}: {text} is not a parameter of the subcircuit")
    return params[match.group(1)]


def expand(subckt, instance):
    """The devices of one instance of a subcircuit, with the instance's nets and parameters."""
    if len(instance.nets) != len(subckt.ports):
        raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nets)} nets, "
                           f"{subckt.name} has {len(subckt.ports)} ports")
    unknown = set(instance.params) - set(subckt.defaults)
    if unknown:
        raise NetlistError(f"{instance.where}: {subckt.name} takes no {', '.join(sorted(unknown))}")
    params = dict(subckt.defaults, **instance.params)
    ports = dict(zip(subckt.ports, instance.nets))
    devices = {}
    for name, device in subckt.devices.items():
        nets = [ports.get(net, net) for net in device.nets]
        sizes = {key: resolve(text, params, device.where) for key, text in device.params.items()}
        given = any(text != device.params[key] for key, text in sizes.items())
        devices[name] = Device(name, nets, device.model, sizes, instance.where if given else device.where)
    return devices
