import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zarso import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "sizes" / "dual_osc.toml"
INDUCTOR_MODEL = ROOT / "models" / "inductor.spice"
TESTBENCHES = ("tb_state", "tb_pair", "tb_tank", "tb_dac")
TAIL = ["TAIL[3]", "TAIL[2]", "TAIL[1]", "TAIL[0]"]
CAP1 = [f"CAP1[{bit}]" for bit in reversed(range(5))]
CAP2 = [f"CAP2[{bit}]" for bit in reversed(range(5))]
PINS = ["VDD", "VSS", "IBIAS", "TA", "TM", "TB", "EN", "SHORT1", "SHORT2"] + TAIL + CAP1 + CAP2
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT = {NFET, PFET, MIM}
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")
AREA_EXPRESSIONS = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'",
    "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
    "nrd": "'0.29 / W'",
    "nrs": "'0.29 / W'",
}


class NetlistError(Exception):
    pass


class SizeError(AssertionError):
    pass


# NETLISTS

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert shutil.which("make"), "make is not on PATH"
    folder = tmp_path_factory.mktemp("build")

    # The empty HOME has no .xschem folder, which the Makefile must make itself.
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(["make", "-B", "netlists", f"BUILD={folder}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return {path.stem: path.read_text() for path in (folder / "netlist").glob("*.spice")}


@pytest.fixture(scope="module")
def netlist(netlists):
    return netlists["dual_osc"]


@pytest.fixture(scope="module")
def cells(netlist):
    return parse(netlist)


def parse(text):
    """Ports, instances and other elements of every subcircuit, with the top level under None."""
    cells = {None: {"ports": [], "instances": {}, "elements": []}}
    current = None
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"line {number}: unexpected {line!r}")
            current = words[1]
            cells[current] = {"ports": words[2:], "instances": {}, "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            positional = PARAMETER.sub("", line).split()
            if len(positional) < 3:
                raise NetlistError(f"line {number}: unparsed instance {line!r}")
            cells[current]["instances"][words[0]] = (positional[1:-1], positional[-1], dict(PARAMETER.findall(line)))
        else:
            cells[current]["elements"].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells


def connections(cell):
    return {name: (nodes, model) for name, (nodes, model, _) in cell["instances"].items()}


def sizes_of(cell):
    return {name: tuple(float(parameters[key]) for key in ("W", "L", "mult"))
            for name, (_, _, parameters) in cell["instances"].items()}


def multiplier(cell, device):
    """The name of a device's multiplier, MF on a MIM and mult on a MOS."""
    return "MF" if device.startswith("XC") and cell == "cap_bank" else "mult"


# SIZES

def sized_devices():
    """Subcircuit and instance of every device that the sizes file sizes, as xschem writes the instance."""
    return [(cell, device.upper()) for cell, device in sizing.device_sizes(sizing.read_sizes(SIZES),
                                                                          sizing.read_banks(SIZES))]


def check_sizes(text, path):
    """Raise SizeError naming every sized device whose W, L, mult or m differs from the sizes file."""
    try:
        sizes = sizing.read_sizes(path)
        banks = sizing.read_banks(path)
        parse(text)
    except (sizing.SizingError, NetlistError) as failure:
        raise SizeError(str(failure)) from None
    mismatches = sizing.netlist_mismatches(text, sizes, banks)
    if mismatches:
        raise SizeError("; ".join(mismatches))


def changed(text, cell, device, name, step):
    """The netlist text with one parameter of one device moved by step."""
    lines = text.replace("\n+", " ").splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == [device]:
            pattern = rf"(?<![\w.]){name}=([^\s']+)"
            value = float(re.search(pattern, line).group(1))
            lines[index] = re.sub(pattern, f"{name}={value + step:g}", line, count=1)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"{cell} {device} not found")


def test_sizes_match_the_sizes_file(netlist):
    check_sizes(netlist, SIZES)


def test_every_size_is_written_as_a_literal(cells):
    for cell, device in sized_devices():
        parameters = cells[cell]["instances"][device][2]
        for name in ("W", "L", multiplier(cell, device)):
            assert re.fullmatch(r"\d+(\.\d+)?", parameters[name]), (cell, device, name, parameters[name])


CHANGES = [(cell, device, name, step) for cell, device in sized_devices()
           for name in ("W", "L", multiplier(cell, device))
           for step in ((1, -1) if name in ("mult", "MF") else (0.01, -0.01))]


@pytest.mark.parametrize("cell, device, name, step", CHANGES)
def test_one_changed_size_fails(netlist, cell, device, name, step):
    with pytest.raises(SizeError, match=rf"{cell} {device} {name}="):
        check_sizes(changed(netlist, cell, device, name, step), SIZES)


def test_missing_sizes_file_fails(netlist, tmp_path):
    with pytest.raises(SizeError, match="no sizes file"):
        check_sizes(netlist, tmp_path / "dual_osc.toml")


def test_garbled_sizes_file_fails(netlist):
    with pytest.raises(SizeError, match="sizes_garbled.toml"):
        check_sizes(netlist, CASES / "sizes_garbled.toml")


def test_sizes_file_without_a_size_fails(netlist):
    with pytest.raises(SizeError, match="lack or garble .dummy_fingers."):
        check_sizes(netlist, CASES / "sizes_without_dummy_fingers.toml")


def test_netlist_without_a_sized_device_fails(netlist):
    text = "\n".join(line for line in netlist.replace("\n+", " ").splitlines() if not line.startswith("XMDUM "))
    with pytest.raises(SizeError, match="tail_dac xmdum is not in the netlist"):
        check_sizes(text, SIZES)


def test_size_given_as_an_expression_fails(netlist):
    lines = netlist.replace("\n+", " ").splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("XMU2 "))
    count = re.search(r" m=(\d+)", lines[index]).group(1)
    lines[index] = lines[index].replace(f" m={count}", f" m='{count}*1'")
    text = "\n".join(lines)
    with pytest.raises(SizeError, match="XMU2 m='[0-9]+\\*1'"):
        check_sizes(text, SIZES)


def test_unterminated_subcircuit_fails(netlist):
    with pytest.raises(SizeError, match="has no .ends"):
        check_sizes(netlist[:netlist.rindex(".ends")], SIZES)


def test_nested_subcircuit_fails(netlist):
    with pytest.raises(SizeError, match="unexpected '.subckt core_pair_p"):
        check_sizes(netlist.replace(".ends", "*.ends", 1), SIZES)


# TOP LEVEL

def test_ports_in_pin_table_order(cells):
    assert cells["dual_osc"]["ports"] == PINS


def test_block_instances(cells):
    assert connections(cells["dual_osc"]) == {
        "xcore_p": (["TA", "TB", "VDD"], "core_pair_p"),
        "xcore_n": (["TA", "TB", "SINK", "VSS"], "core_pair_n"),
        "xdac": (["VDD", "VSS", "IBIAS", "EN", *TAIL, "SINK"], "tail_dac"),
        "xshort1": (["TA", "TM", "SHORT1", "VDD", "VSS"], "short_switch"),
        "xshort2": (["TM", "TB", "SHORT2", "VDD", "VSS"], "short_switch"),
        "xbank": (["VDD", "VSS", "TA", "TM", "TB", *CAP1, *CAP2], "cap_bank"),
    }


def test_fixed_tank_capacitors(cells):
    found = connections(cells["cap_bank"])
    assert found["XC1"] == (["TA", "TM"], MIM)
    assert found["XC2"] == (["TB", "TM"], MIM)


def test_each_bank_bit_is_two_groups_across_a_switch(cells):
    found = connections(cells["cap_bank"])
    for number, (top_a, top_b) in ((1, ("TA", "TM")), (2, ("TM", "TB"))):
        for bit in range(5):
            node_a, node_b, gate = f"X{number}A{bit}", f"X{number}B{bit}", f"CAP{number}[{bit}]"
            assert found[f"XC{number}A{bit}"] == ([top_a, node_a], MIM)
            assert found[f"XC{number}B{bit}"] == ([top_b, node_b], MIM)
            assert found[f"XMS{number}_{bit}"] == ([node_a, gate, node_b, "VSS"], NFET)
            for node, side in ((node_a, "A"), (node_b, "B")):
                assert found[f"XMD{number}{side}{bit}"] == ([node, gate, "VSS", "VSS"], NFET)
                assert found[f"XMU{number}{side}{bit}"] == ([node, gate, "VDD", "VDD"], PFET)


def test_both_nodes_of_a_bit_see_equal_devices(cells):
    instances = cells["cap_bank"]["instances"]
    for number in (1, 2):
        for bit in range(5):
            for kind in ("XC", "XMD", "XMU"):
                assert instances[f"{kind}{number}A{bit}"][2] == instances[f"{kind}{number}B{bit}"][2]
            assert int(instances[f"XMS{number}_{bit}"][2]["mult"]) % 2 == 1


# SUBCIRCUITS

def test_subcircuit_ports(cells):
    assert cells["core_pair_n"]["ports"] == ["TA", "TB", "SINK", "VSS"]
    assert cells["core_pair_p"]["ports"] == ["TA", "TB", "VDD"]
    assert cells["short_switch"]["ports"] == ["A", "B", "CTRL", "VDD", "VSS"]
    assert cells["tail_dac"]["ports"] == ["VDD", "VSS", "IBIAS", "EN", *TAIL, "SINK"]
    assert cells["cap_bank"]["ports"] == ["VDD", "VSS", "TA", "TM", "TB", *CAP1, *CAP2]


def test_cross_coupled_pairs(cells):
    assert connections(cells["core_pair_n"]) == {
        "XMA": (["TA", "TB", "SINK", "VSS"], NFET),
        "XMB": (["TB", "TA", "SINK", "VSS"], NFET),
    }
    assert connections(cells["core_pair_p"]) == {
        "XMA": (["TA", "TB", "VDD", "VDD"], PFET),
        "XMB": (["TB", "TA", "VDD", "VDD"], PFET),
    }


def test_shorting_switch(cells):
    cell = cells["short_switch"]
    assert connections(cell) == {
        "XMSN": (["A", "CTRL", "B", "VSS"], NFET),
        "XMSP": (["A", "CTRLB", "B", "VDD"], PFET),
        "XMIP": (["CTRLB", "CTRL", "VDD", "VDD"], PFET),
        "XMIN": (["CTRLB", "CTRL", "VSS", "VSS"], NFET),
    }
    assert sizes_of(cell) == {"XMSN": (10, 0.5, 1), "XMSP": (20, 0.5, 1), "XMIP": (2, 0.5, 1), "XMIN": (2, 0.5, 1)}


def test_tail_dac(cells):
    cell = cells["tail_dac"]
    expected = {
        "XMREF": (["IBIAS", "IBIAS", "VSS", "VSS"], NFET),
        "XMEN": (["IBIAS", "EN", "NBIAS", "VSS"], NFET),
        "XMOFF": (["NBIAS", "ENB", "VSS", "VSS"], NFET),
        "XMENP": (["ENB", "EN", "VDD", "VDD"], PFET),
        "XMENN": (["ENB", "EN", "VSS", "VSS"], NFET),
        "XMBASE": (["SINK", "NBIAS", "VSS", "VSS"], NFET),
        "XMDUM": (["VSS", "VSS", "VSS", "VSS"], NFET),
    }
    for bit in range(4):
        expected.update({
            f"XMU{bit}": (["SINK", f"G{bit}", "VSS", "VSS"], NFET),
            f"XMPASS{bit}": (["NBIAS", f"TAIL[{bit}]", f"G{bit}", "VSS"], NFET),
            f"XMPULL{bit}": ([f"G{bit}", f"TAILB{bit}", "VSS", "VSS"], NFET),
            f"XMINVP{bit}": ([f"TAILB{bit}", f"TAIL[{bit}]", "VDD", "VDD"], PFET),
            f"XMINVN{bit}": ([f"TAILB{bit}", f"TAIL[{bit}]", "VSS", "VSS"], NFET),
        })
    assert connections(cell) == expected

    # switches and logic
    for name, size in sizes_of(cell).items():
        if not re.fullmatch(r"XM(REF|BASE|DUM|U\d)", name):
            assert size == (2, 0.5, 1), name


def test_mos_area_expressions(cells):
    for name, cell in cells.items():
        for device, (_, model, parameters) in cell["instances"].items():
            if model in (NFET, PFET):
                assert {key: parameters[key] for key in AREA_EXPRESSIONS} == AREA_EXPRESSIONS, (name, device)
                assert parameters["nf"] == "1" and parameters["mult"] == parameters["m"], (name, device)


def test_only_kit_devices(cells):
    for name, cell in cells.items():
        if name is None:
            continue
        assert not cell["elements"], f"ideal element in {name}: {cell['elements'][0]}"
        for device, (_, model, _) in cell["instances"].items():
            assert model in KIT or model in cells, f"{name} {device} is neither a kit device nor a subcircuit: {model}"
            assert model != name, f"{name} instantiates itself"


def test_every_net_named(netlists):
    for name, text in netlists.items():
        assert not re.search(r"\bnet\d+\b", text), f"{name} has an unnamed net, a pin or wire left open"


# TESTBENCHES

def test_testbenches_hold_every_subcircuit(netlists):
    defined = set(parse(INDUCTOR_MODEL.read_text())) - {None}
    assert defined == {"inductor"}
    for bench in TESTBENCHES:
        cells = parse(netlists[bench])
        used = {model for cell in cells.values() for _, model, _ in cell["instances"].values()}
        missing = used - KIT - defined - set(cells)
        assert not missing, f"{bench} lacks {', '.join(sorted(missing))}"
        assert len(cells) > 1, f"{bench} defines no subcircuit"


def test_testbenches_drive_the_tail_code(netlists):
    for bench in TESTBENCHES:
        cells = parse(netlists[bench])
        top = cells[None]
        for bit in range(4):
            assert f"VTAIL{bit} TAIL[{bit}] GND {{tail{bit}*vdd}}" in top["elements"], bench
        block = "tail_dac" if bench == "tb_dac" else "dual_osc"
        instances = [nodes for nodes, model, _ in top["instances"].values() if model == block]
        assert instances, f"{bench} has no {block}"
        for nodes in instances:
            ports = cells[block]["ports"]
            assert [nodes[ports.index(bit)] for bit in TAIL] == TAIL, bench
        assert not re.search(r"^\.param\s.*\btail\d", netlists[bench], re.MULTILINE | re.IGNORECASE), bench


def test_testbenches_drive_the_bank_codes(netlists):
    for bench in ("tb_state", "tb_pair", "tb_tank"):
        cells = parse(netlists[bench])
        top = cells[None]
        for number in (1, 2):
            for bit in range(5):
                assert f"VCAP{number}_{bit} CAP{number}[{bit}] GND {{cap{number}_{bit}*vdd}}" in top["elements"], bench
        ports = cells["dual_osc"]["ports"]
        for nodes, model, _ in top["instances"].values():
            if model == "dual_osc":
                assert [nodes[ports.index(pin)] for pin in CAP1 + CAP2] == CAP1 + CAP2, bench


def test_dac_bench(netlists):
    top = parse(netlists["tb_dac"])[None]
    assert connections(top) == {"x1": (["VDD", "GND", "IBIAS", "EN", *TAIL, "SINK"], "tail_dac")}
    for element in ("VSUPPLY VDD GND {vdd}", "IREF VDD IBIAS {ibias_nominal*reference_scale}", "VEN EN GND {vdd}",
                    "VSINK SINK GND {sink_voltage}"):
        assert element in top["elements"]
    assert len(top["elements"]) == 8


def test_switches_close_each_tank(cells):
    found = connections(cells["dual_osc"])
    assert found["xshort1"][0][:3] == ["TA", "TM", "SHORT1"]
    assert found["xshort2"][0][:3] == ["TM", "TB", "SHORT2"]
