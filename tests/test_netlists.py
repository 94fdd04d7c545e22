import os
import re
import subprocess
import sys

import pytest

from mamtri import build, kit, schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REFERENCES = os.path.join(ROOT, "tests", "cases", "netlists")
REQUIREMENTS = os.path.join(ROOT, "requirements.txt")

# Runs the build with hdl21 and ihp-hdl21 hidden from the import path, so the plain path runs on
# every block wherever the tests run.
HIDDEN = """
import sys

class Hidden:
    def find_spec(self, name, path=None, target=None):
        if name.split(".")[0] in ("hdl21", "ihp_hdl21"):
            raise ModuleNotFoundError(f"No module named {name!r} (hidden by tests/test_netlists.py)", name=name)
        return None

sys.meta_path.insert(0, Hidden())
from mamtri import build
build.main(sys.argv[1:])
"""


class NetlistError(ValueError):
    pass


def parse(text, source="netlist"):
    """Every subcircuit as (ports, devices), each device (instance, nets, model, parameters), in order.
    A line outside the netlister's layout fails."""
    modules, current, lines = {}, None, text.splitlines()
    index = 0

    def fail(message):
        raise NetlistError(f"{source}, line {index + 1}: {message}: {lines[index]!r}")

    while index < len(lines):
        line = lines[index]
        if current is None:
            if line.startswith("* ") or line in ("*", ""):
                index += 1
                continue
            match = re.fullmatch(r"\.SUBCKT (\S+)", line)
            if not match:
                fail("expected .SUBCKT")
            name = match.group(1)
            if name in modules:
                fail("subcircuit defined twice")
            index += 1
            if index < len(lines) and lines[index] == "* No ports":
                ports = []
            elif index < len(lines) and lines[index].startswith("+ "):
                ports = lines[index][2:].split()
            else:
                fail("expected the port line")
            current = (name, ports, [])
            index += 1
            if index + 1 >= len(lines) or lines[index] != "* No parameters" or lines[index + 1] != "":
                fail("expected '* No parameters' and a blank line")
            index += 2
            continue
        if line == ".ENDS":
            modules[current[0]] = (current[1], current[2])
            current = None
            index += 1
            continue
        if line == "":
            index += 1
            continue
        match = re.fullmatch(r"x(\S+)", line)
        if not match or index + 3 >= len(lines):
            fail("expected an instance")
        instance = match.group(1)
        nets_line, model_line, parameter_line = lines[index + 1], lines[index + 2], lines[index + 3]
        if not nets_line.startswith("+ ") or not re.fullmatch(r"\+ \S+", model_line):
            index += 1
            fail("expected the nets and the model of an instance")
        if parameter_line == "* No parameters":
            parameters = {}
        else:
            pairs = re.findall(r"(\w+)='([^']*)' ", parameter_line[2:] + " ")
            if not parameter_line.startswith("+ ") or " ".join(f"{k}='{v}'" for k, v in pairs) != parameter_line[2:].strip():
                index += 3
                fail("parameters not understood")
            parameters = dict(pairs)
        current[2].append((instance, tuple(nets_line[2:].split()), model_line[2:], parameters))
        index += 4
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current[0]} has no .ENDS")
    if not modules:
        raise NetlistError(f"{source}: no subcircuit")
    return modules


def differences(reference, other):
    """What differs between two parsed netlists, device by device."""
    found = []
    for name in sorted(set(reference) | set(other)):
        if name not in other or name not in reference:
            found.append(f"subcircuit {name} only in the {'reference' if name in reference else 'other'}")
            continue
        (ports, devices), (other_ports, other_devices) = reference[name], other[name]
        if ports != other_ports:
            found.append(f"{name}: ports {ports} against {other_ports}")
        by_name = {device[0]: device for device in other_devices}
        for instance, nets, model, parameters in devices:
            if instance not in by_name:
                found.append(f"{name}: instance {instance} missing")
                continue
            _, other_nets, other_model, other_parameters = by_name.pop(instance)
            for what, mine, theirs in (("nets", nets, other_nets), ("model", model, other_model), ("parameters", parameters, other_parameters)):
                if mine != theirs:
                    found.append(f"{name}.{instance}: {what} {mine} against {theirs}")
        for instance in by_name:
            found.append(f"{name}: instance {instance} added")
        shared = {device[0] for device in devices} & {device[0] for device in other_devices}
        if [device[0] for device in devices if device[0] in shared] != [device[0] for device in other_devices if device[0] in shared]:
            found.append(f"{name}: instances in another order")
    return found


def reference(name):
    with open(os.path.join(REFERENCES, f"{name}.spice")) as stream:
        return stream.read()


def hdl21_marker():
    """The Python version below which requirements.txt installs hdl21."""
    with open(REQUIREMENTS) as stream:
        for line in stream:
            if line.startswith("hdl21=="):
                match = re.fullmatch(r'hdl21==[\d.]+; python_version < "(\d+)\.(\d+)"\s*', line)
                if not match:
                    raise NetlistError(f"requirements.txt: hdl21 line not understood: {line!r}")
                return int(match.group(1)), int(match.group(2))
    raise NetlistError("requirements.txt names no hdl21")


# REFERENCES AGAINST HDL21
def test_every_block_has_a_reference():
    assert sorted(name[:-len(".spice")] for name in os.listdir(REFERENCES)) == sorted(build.BLOCKS)


@pytest.mark.parametrize("name", sorted(build.BLOCKS))
def test_reference_is_hdl21_output(name):
    """Where requirements.txt installs Hdl21 it must be imported, and the reference must be its output. On an
    interpreter that it does not install on, this holds only that the plain path was taken for that reason."""
    text = reference(name)
    assert text.startswith(f"* Generated by `{build.REFERENCE_COMMAND}`")
    assert "with hdl21 " in text.splitlines()[0]
    if sys.version_info[:2] >= hdl21_marker():
        assert schematic.PATH == "plain"
        return
    assert schematic.PATH == "hdl21", schematic.REASON
    block = build.BLOCKS[name](kit.new_layout())
    assert text == build.reference_header(name) + schematic.netlist(block.module), f"make netlists rewrites {name}.spice"


# PLAIN PATH AGAINST THE REFERENCES
@pytest.fixture(scope="module")
def plain_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    environment = dict(os.environ, PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-c", HIDDEN, "--out", str(folder)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder, done.stdout


def test_plain_path_taken_with_hdl21_hidden(plain_build):
    _, printed = plain_build
    paths = [line for line in printed.splitlines() if line.startswith("mamtri.build: netlists by")]
    assert len(paths) == 1 and paths[0].startswith("mamtri.build: netlists by the plain path, hdl21 and ihp-hdl21 cannot be imported")


@pytest.mark.parametrize("name", sorted(build.BLOCKS))
def test_plain_netlist_matches_reference(plain_build, name):
    folder, _ = plain_build
    with open(folder / "spice" / f"{name}.spice") as stream:
        plain = parse(stream.read(), f"plain {name}.spice")
    assert differences(parse(reference(name), f"{name}.spice"), plain) == []


# THE COMPARISON ITSELF
def test_comparison_finds_each_kind_of_difference():
    original = parse(reference("switch_triple"))
    text = reference("switch_triple")
    cases = {
        "nets": text.replace("+ UPN SWN_N COL VNW", "+ UPN SWN_N VNW COL"),
        "model": text.replace("sg13_lv_pmos\n+ w='2u' l='0.13u' ng='1' m='1' \n\nxmz", "sg13_lv_nmos\n+ w='2u' l='0.13u' ng='1' m='1' \n\nxmz"),
        "parameters": text.replace("w='2u' l='0.13u' ng='1' m='1' \n\nxmn", "w='2.5u' l='0.13u' ng='1' m='1' \n\nxmn"),
        "missing": text.replace("xmz\n", "xmy\n"),
        "ports": text.replace("+ COL UPP UPN UPZ SWP_N SWN_N SWZ_N", "+ COL UPN UPP UPZ SWP_N SWN_N SWZ_N"),
    }
    for kind, changed in cases.items():
        assert changed != text, kind
        found = differences(original, parse(changed))
        assert found, kind
        found = differences(parse(changed), original)
        assert found, kind


def test_comparison_finds_order_and_extra_subcircuit():
    text = reference("idac_unit")
    original = parse(text)
    swapped = text.replace("xquad1\n", "xquadX\n").replace("xquad2\n", "xquad1\n").replace("xquadX\n", "xquad2\n")
    assert differences(original, parse(swapped)) == ["idac_unit: instances in another order"]
    extra = text + ".SUBCKT spare\n* No ports\n* No parameters\n\n.ENDS\n\n"
    assert differences(original, parse(extra)) == ["subcircuit spare only in the other"]
    assert differences(parse(extra), original) == ["subcircuit spare only in the reference"]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ENDS\n", "", 1),
    lambda text: text.replace("+ sg13_lv_pmos", "+ sg13_lv_pmos extra", 1),
    lambda text: text.replace("w='2u' ", "w=2u ", 1),
    lambda text: text.replace(".SUBCKT switch_triple", ".subckt switch_triple"),
    lambda text: text.replace("* No parameters\n\n", "* No parameters\nxstray\n", 1),
    lambda text: "",
    lambda text: text.replace("xmp\n", "mp\n"),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(NetlistError):
        parse(garble(reference("switch_triple")))


def test_requirements_marker_read():
    assert hdl21_marker() == (3, 13)
