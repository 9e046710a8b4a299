import re
from collections import Counter
from pathlib import Path

import pytest

from quench import hand

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/xschem/quench_osc.spice"
MODELS = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
          "capacitor": "sky130_fd_pr__cap_mim_m3_1", "resistor": "sky130_fd_pr__res_xhigh_po"}
KIT = "sky130_fd_pr__"
PORTS = ["VDD", "VSS", "IREF", "VREF", "EN", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]", "IBIAS", "VS"]


class NetlistError(Exception):
    pass


def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name and value:
            return float(value.strip("'\""))
    raise NetlistError(f"no {name}= in {' '.join(words)}")


def instance_of(words):
    """The subcircuit that an X line instantiates: its last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"an instance without nodes or subcircuit: {' '.join(words)}")
    return names[-1].lower()


def subcircuits(text):
    """Kit devices of each subcircuit, as a Counter of (block, model, w, l), and the port lists."""
    text = re.sub(r"\n\+", " ", text)
    blocks, ports, instances, current = {}, {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            if current in blocks:
                raise NetlistError(f"subcircuit {current} appears twice")
            blocks[current], ports[current] = Counter(), words[2:]
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            kit = [word.lower() for word in words[1:] if word.lower().startswith(KIT)]
            if not kit:
                instances.append((instance_of(words), line))
                continue
            model, width = kit[0], None
            suffix = re.fullmatch(r"(sky130_fd_pr__res_xhigh_po)_(\d+)p(\d+)", model)
            if suffix:
                # the width-specific resistor carries its width in its name, not in W
                model, width = suffix[1], float(f"{suffix[2]}.{suffix[3]}")
            if model not in MODELS.values():
                raise NetlistError(f"kit device {model} is not one of the block's thick-oxide models: {line}")
            if any(word.lower().startswith(("m=", "mult=")) and parameter([word], word.split("=")[0].lower()) != 1
                   for word in words):
                raise NetlistError(f"multiplier other than 1: {line}")
            width = width if width is not None else parameter(words, "w")
            blocks[current][(current, model, width, parameter(words, "l"))] += 1
    if current:
        raise NetlistError(f"subcircuit {current} has no .ends")
    for name, line in instances:
        if name not in blocks:
            raise NetlistError(f"{name} is neither a kit model of the block nor a subcircuit of the netlist: {line}")
    return blocks, ports


def expected(design):
    count = Counter()
    for kind in ("device", "capacitor", "resistor"):
        for entry in design.get(kind, []):
            model = MODELS[entry["type"]] if kind == "device" else MODELS[kind]
            count[(entry["block"], model, float(entry["w"]), float(entry["l"]))] += entry["count"]
    return count


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    return subcircuits(NETLIST.read_text())


def test_top_ports_follow_the_port_table(netlist):
    _, ports = netlist
    assert [port.upper() for port in ports["quench_osc"]] == PORTS


def test_every_block_is_netlisted(netlist):
    blocks, _ = netlist
    assert set(blocks) == {"quench_osc", "qo_trim", "qo_cs", "qo_comp", "qo_reset", "qo_enable", "qo_gm"}


# LVS holds each layout cell to the subcircuit of the same name, port for port
def test_cell_ports(netlist):
    _, ports = netlist
    assert ports["qo_trim"] == ["vdd", "vss", "iref", "pref", "t4", "t3", "t2", "t1", "t0", "enb", "vs"]
    assert ports["qo_cs"] == ["vs", "vss"]


def test_schematic_holds_the_sizes_of_the_design_file(netlist):
    blocks, _ = netlist
    found = Counter()
    for devices in blocks.values():
        found.update(devices)
    wanted = expected(hand.load_design())
    missing = {key: count - found[key] for key, count in wanted.items() if found[key] < count}
    extra = {key: count - wanted[key] for key, count in found.items() if wanted[key] < count}
    assert not missing and not extra, f"missing {missing}, extra {extra}"


def test_no_ideal_element_in_the_block():
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            assert keyword[0] == "x", f"ideal element in the schematic: {line}"


def test_parser_finds_a_wrong_size_and_a_multiplier():
    text = (".subckt qo_comp vdd vss\n"
            "XM1 a b c d sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1 mult=1 m=1\n.ends\n")
    blocks, _ = subcircuits(text)
    assert blocks["qo_comp"] == Counter({("qo_comp", MODELS["pfet"], 5.0, 2.0): 1})
    with pytest.raises(NetlistError, match="multiplier"):
        subcircuits(text.replace("m=1\n", "m=2\n"))
    with pytest.raises(NetlistError, match="no .ends"):
        subcircuits(text.replace(".ends\n", ""))
    with pytest.raises(NetlistError, match="no w="):
        subcircuits(text.replace(" W=5", ""))
    resistor = ".subckt qo_gm a b\nXR a b c sky130_fd_pr__res_xhigh_po_0p69 L=40 mult=1 m=1\n.ends\n"
    assert subcircuits(resistor)[0]["qo_gm"] == Counter({("qo_gm", MODELS["resistor"], 0.69, 40.0): 1})


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_high_po_0p69",
                                   "sky130_fd_pr__cap_mim_m3_2", "sky130_fd_pr__pfet_g5v0d10v5_x"])
def test_parser_refuses_a_kit_device_that_is_not_the_blocks(model):
    text = f".subckt qo_comp vdd vss\nXM1 a b c d {model} L=2 W=5 nf=1 mult=1 m=1\n.ends\n"
    with pytest.raises(NetlistError, match="not one of the block's"):
        subcircuits(text)


def test_parser_refuses_an_instance_of_an_unknown_cell():
    text = (".subckt quench_osc vdd vss\nxcomp vdd vss cmp qo_comp\nxodd vdd vss nokit_pfet_hv\n.ends\n"
            ".subckt qo_comp vdd vss cmp\nXM1 cmp vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2\n.ends\n")
    with pytest.raises(NetlistError, match="nokit_pfet_hv is neither"):
        subcircuits(text)
    blocks, _ = subcircuits(text.replace("xodd vdd vss nokit_pfet_hv\n", ""))
    assert blocks["qo_comp"] == Counter({("qo_comp", MODELS["pfet"], 2.0, 1.0): 1})
