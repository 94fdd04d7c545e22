import hdl21 as h
import ihp_hdl21.primitives as devices
from hdl21.prefix import µ


def npn13g2(nx=1):
    return devices.NPN13G2(devices.IhpHbtParams(Nx=nx))


def rppd(width, length):
    return devices.RPPD(devices.IhpResParams(w=width * µ, l=length * µ))


def lv_nmos(width, length, fingers=1):
    return devices.LV_NMOS(devices.IhpMosParams(w=width * µ, l=length * µ, ng=fingers))


def cmim(width, length):
    return devices.CAP_CMIM(devices.IhpCapParams(w=width * µ, l=length * µ))


def lv_pmos(width, length, fingers=1):
    return devices.LV_PMOS(devices.IhpMosParams(w=width * µ, l=length * µ, ng=fingers))


def hv_nmos(width, length, fingers=1):
    return devices.HV_NMOS(devices.IhpMosHvParams(w=width * µ, l=length * µ, ng=fingers))


def module(name, ports):
    """An empty module with the given inout ports, in port order."""
    result = h.Module(name=name)
    for port in ports:
        result.add(h.Inout(name=port))
    return result


def signal(module, name):
    """The module's signal of that name, made as an internal net when it is new."""
    existing = module.get(name)
    if existing is not None:
        return existing
    return module.add(h.Signal(name=name))


def add(module, name, device, **connections):
    nets = {port: signal(module, net) for port, net in connections.items()}
    return module.add(device(**nets), name=name)


def write_spice(module, path):
    with open(path, "w") as stream:
        h.netlist(module, stream, fmt="spice")


def place(module, name, child, **connections):
    """Instantiate a child module, connecting its ports to nets of this module by name."""
    instance = module.add(h.Instance(of=child, name=name))
    for port, net in connections.items():
        instance.connect(port, signal(module, net))
    return instance
