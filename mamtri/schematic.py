import io
import math
from dataclasses import dataclass, field
from decimal import Decimal

# NETLIST PATH
# Hdl21 7.0 needs Python below 3.13. Without it the same calls build a plain netlist, written in the
# layout of Hdl21's SPICE netlister so the two can be compared device by device.
try:
    import hdl21 as h
    import ihp_hdl21.primitives as devices
    from hdl21.prefix import µ
except ImportError as error:
    h = None
    PATH = "plain"
    REASON = f"hdl21 and ihp-hdl21 cannot be imported ({error})"
else:
    PATH = "hdl21"
    REASON = f"hdl21 {h.__version__}"


class SchematicError(ValueError):
    pass


# KIT DEVICES
# Terminals in the order of the kit's subcircuits, the ihp-hdl21 primitive and its parameter class, and
# the parameters that ihp-hdl21 writes after the given ones.
KIT_DEVICES = {
    "npn13G2": (("c", "b", "e", "bn"), "NPN13G2", "IhpHbtParams", (("Ny", "1"), ("m", "1"))),
    "rppd": (("p", "n", "b"), "RPPD", "IhpResParams", (("m", "1"),)),
    "cap_cmim": (("p", "n"), "CAP_CMIM", "IhpCapParams", (("m", "1"),)),
    "sg13_lv_nmos": (("d", "g", "s", "b"), "LV_NMOS", "IhpMosParams", (("m", "1"),)),
    "sg13_lv_pmos": (("d", "g", "s", "b"), "LV_PMOS", "IhpMosParams", (("m", "1"),)),
    "sg13_hv_nmos": (("d", "g", "s", "b"), "HV_NMOS", "IhpMosHvParams", (("m", "1"),)),
    "sg13_hv_pmos": (("d", "g", "s", "b"), "HV_PMOS", "IhpMosHvParams", (("m", "1"),)),
}
LENGTHS = ("w", "l")  # in um, written with the u suffix


def number(value):
    """A parameter value as Hdl21 writes it: the shortest decimal, without exponent or trailing zeros."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SchematicError(f"parameter value {value!r} is not a number")
    if not math.isfinite(value):
        raise SchematicError(f"parameter value {value!r} is not finite")
    return format(Decimal(repr(value)).normalize(), "f")


@dataclass(frozen=True)
class Device:
    model: str
    parameters: tuple  # (name, text) in the order written

    @property
    def terminals(self):
        return KIT_DEVICES[self.model][0]


@dataclass
class Instance:
    name: str
    target: object  # a Device or a Module
    connections: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def kit_device(model, **parameters):
    _, primitive, parameter_class, defaults = KIT_DEVICES[model]
    if PATH == "hdl21":
        values = {name: value * µ if name in LENGTHS else value for name, value in parameters.items()}
        return getattr(devices, primitive)(getattr(devices, parameter_class)(**values))
    texts = tuple((name, number(value) + ("u" if name in LENGTHS else "")) for name, value in parameters.items())
    return Device(model, texts + defaults)


def npn13g2(nx=1):
    return kit_device("npn13G2", Nx=nx)


def rppd(width, length):
    return kit_device("rppd", w=width, l=length)


def lv_nmos(width, length, fingers=1):
    return kit_device("sg13_lv_nmos", w=width, l=length, ng=fingers)


def cmim(width, length):
    return kit_device("cap_cmim", w=width, l=length)


def lv_pmos(width, length, fingers=1):
    return kit_device("sg13_lv_pmos", w=width, l=length, ng=fingers)


def hv_nmos(width, length, fingers=1):
    return kit_device("sg13_hv_nmos", w=width, l=length, ng=fingers)


def hv_pmos(width, length, fingers=1):
    return kit_device("sg13_hv_pmos", w=width, l=length, ng=fingers)


# MODULES
def module(name, ports):
    """An empty module with the given inout ports, in port order."""
    if len(set(ports)) != len(ports):
        raise SchematicError(f"module {name}: a port is named twice in {ports}")
    if PATH == "hdl21":
        result = h.Module(name=name)
        for port in ports:
            result.add(h.Inout(name=port))
        return result
    return Module(name, list(ports))


def port_names(module):
    if PATH == "hdl21":
        return [port.name for port in module.ports.values()]
    return list(module.ports)


def signal(module, name):
    """The module's signal of that name, made as an internal net when it is new."""
    if PATH == "hdl21":
        existing = module.get(name)
        if existing is not None:
            return existing
        return module.add(h.Signal(name=name))
    return name


def plain_instance(module, name, target, terminals, connections):
    if any(instance.name == name for instance in module.instances):
        raise SchematicError(f"module {module.name}: instance {name} added twice")
    unknown = sorted(set(connections) - set(terminals))
    if unknown:
        raise SchematicError(f"module {module.name}, instance {name}: {', '.join(unknown)} not among the terminals {', '.join(terminals)}")
    missing = [terminal for terminal in terminals if terminal not in connections]
    if missing:
        raise SchematicError(f"module {module.name}, instance {name}: {', '.join(missing)} left unconnected")
    instance = Instance(name, target, {terminal: signal(module, connections[terminal]) for terminal in terminals})
    module.instances.append(instance)
    return instance


def add(module, name, device, **connections):
    if PATH == "hdl21":
        nets = {port: signal(module, net) for port, net in connections.items()}
        return module.add(device(**nets), name=name)
    return plain_instance(module, name, device, device.terminals, connections)


def place(module, name, child, **connections):
    """Instantiate a child module, connecting its ports to nets of this module by name."""
    if PATH == "hdl21":
        instance = module.add(h.Instance(of=child, name=name))
        for port, net in connections.items():
            instance.connect(port, signal(module, net))
        return instance
    return plain_instance(module, name, child, child.ports, connections)


# SPICE
def plain_modules(top):
    """Every module under top, children before their parents, each once."""
    order, names = [], {}

    def visit(current):
        known = names.get(current.name)
        if known is current:
            return
        if known is not None:
            raise SchematicError(f"two different modules are named {current.name}")
        names[current.name] = current
        for instance in current.instances:
            if isinstance(instance.target, Module):
                visit(instance.target)
        order.append(current)

    visit(top)
    return order


def plain_spice(top):
    lines = ["* Plain netlist of mamtri.schematic, written without Hdl21", "* in the layout of vlsirtools.SpiceNetlister", "* ", ""]
    for current in plain_modules(top):
        lines.append(f".SUBCKT {current.name}")
        lines.append("+ " + "".join(f"{port} " for port in current.ports) if current.ports else "* No ports")
        lines += ["* No parameters", ""]
        for instance in current.instances:
            target = instance.target
            lines.append(f"x{instance.name}")
            lines.append("+ " + "".join(f"{instance.connections[terminal]} " for terminal in instance.connections))
            if isinstance(target, Module):
                lines += [f"+ {target.name}", "* No parameters", "", ""]
            else:
                lines += [f"+ {target.model}", "+ " + "".join(f"{key}='{value}' " for key, value in target.parameters), ""]
        lines += [".ENDS", ""]
    return "\n".join(lines) + "\n"


def netlist(module):
    """The module and everything under it as SPICE text."""
    if PATH == "hdl21":
        stream = io.StringIO()
        h.netlist(module, stream, fmt="spice")
        return stream.getvalue()
    return plain_spice(module)
