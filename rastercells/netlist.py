"""A small SPICE subcircuit writer."""

import math
import numbers
import re

from rastercells import tech

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NET = re.compile(r"^[A-Za-z0-9_.\[\]]+$")


class NetlistError(ValueError):
    pass


def _check_name(kind, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise NetlistError(f"{kind} name {value!r} is not a plain SPICE name")


def _format(value):
    return f"{value:.6g}"


class Subcircuit:
    def __init__(self, name, ports):
        _check_name("subcircuit", name)
        _check_list("port", ports)
        for port in ports:
            _check_net(port)
        # SPICE names are case-insensitive, so VDD and vdd are one port.
        if len({port.lower() for port in ports}) != len(ports):
            raise NetlistError(f"subcircuit {name} lists a port twice: {ports}")
        self.name = name
        self.ports = list(ports)
        self.instances = []

    def add(self, name, model, nets, **params):
        """Add one instance of a kit device from the device table, or of another subcircuit."""
        _check_name("instance", name)
        _check_name("model", model)
        if any(existing[0].lower() == name.lower() for existing in self.instances):
            raise NetlistError(f"instance {name} is already in {self.name}")
        _check_list("net", nets)
        for net in nets:
            _check_net(net)
        required = ()
        for entry in tech.DEVICES.values():
            if entry["model"] == model:
                required = entry["params"]
                if "polarity" in entry and len(nets) != 4:
                    raise NetlistError(f"instance {name} of {model} has {len(nets)} nets, not drain, gate, source and body")
        if len({key.lower() for key in params}) != len(params):
            raise NetlistError(f"instance {name} gives a parameter twice: {', '.join(params)}")
        missing = [key for key in required if key not in params]
        if missing:
            raise NetlistError(f"instance {name} of {model} lacks parameter {', '.join(missing)}")
        for key, value in params.items():
            _check_name("parameter", key)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise NetlistError(f"parameter {key} of instance {name} is {value!r}, not a finite number")
            if key in ("W", "L", "m") and value <= 0:
                raise NetlistError(f"parameter {key} of instance {name} is {value!r}, not positive")
        self.instances.append((name, model, list(nets), dict(params)))

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, model, nets, params in self.instances:
            words = [f"X{name}", *nets, model]
            words += [f"{key}={_format(value)}" for key, value in params.items()]
            lines.append(" ".join(words))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _check_list(kind, names):
    if isinstance(names, str) or not isinstance(names, (list, tuple)):
        raise NetlistError(f"{kind} names {names!r} are not given as a list")


def _check_net(net):
    if not isinstance(net, str) or not NET.match(net):
        raise NetlistError(f"net name {net!r} is not a plain SPICE name")
