"""A structural netlist (Yosys write_json) as SPICE instances of the kit's cell subcircuits.

Each cell instance becomes `X<name> <nodes in the subcircuit's port order> <cell>`,
the port order read from the kit's standard-cell netlist (`.subckt
sg13g2_nand2_1 Y A B VDD VSS`).  Supply pins go to the supply nodes, constant
bits to the supply rails; a pin the subcircuit lacks, a subcircuit pin left
unconnected, an undriven constant (x, z) or a node-name clash raises NetlistError.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from pisublib.kit.netlist import read_subckts

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
_NODE_CHARS = re.compile(r"[^A-Za-z0-9_]")


class NetlistError(RuntimeError):
    """A netlist could not be turned into SPICE; the message names the file and the item."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict[str, str]          # cell pin -> SPICE node


@dataclass(frozen=True)
class Netlist:
    top: str
    ports: dict[str, tuple[str, str]]   # port bit ("a[0]", "cin") -> (direction, SPICE node)
    instances: tuple[Instance, ...]

    def node(self, port_bit: str) -> str:
        if port_bit not in self.ports:
            raise NetlistError(f"{self.top} has no port {port_bit!r}; ports: {', '.join(self.ports)}")
        return self.ports[port_bit][1]

    def inputs(self) -> list[str]:
        return [p for p, (d, _) in self.ports.items() if d == "input"]


def subckt_ports(spice_path: Path) -> dict[str, list[str]]:
    """Port order of every .subckt in a SPICE netlist, read by pisublib.kit.netlist."""
    ports = {name: list(subckt.ports) for name, subckt in read_subckts(spice_path).items()}
    if not ports:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return ports


def spice_node(name: str) -> str:
    """A net or port-bit name as an ngspice node: a[3] -> a_3."""
    node = _NODE_CHARS.sub("_", name.replace("]", "")).lower()
    if not node or node[0].isdigit():
        node = "n_" + node
    return node


def read_yosys_json(json_path: Path, top: str) -> Netlist:
    """Reads module `top` of a Yosys JSON netlist; bits named by port bit, others net<bit>."""
    try:
        module = json.loads(Path(json_path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as exc:
        raise NetlistError(f"{json_path}: cannot read module {top}: {exc}") from exc
    bit_nodes: dict[int, str] = {}
    ports: dict[str, tuple[str, str]] = {}
    for port, desc in module["ports"].items():
        bits = desc["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}[{index + desc.get('offset', 0)}]"
            node = _port_node(label, bit, bit_nodes, json_path)
            ports[label] = (desc["direction"], node)
    instances = []
    for name, cell in module["cells"].items():
        pins = {pin: _bit_node(bits, bit_nodes, f"{json_path}: {name}.{pin}")
                for pin, bits in cell["connections"].items()}
        instances.append(Instance(name=name, cell=cell["type"], pins=pins))
    _check_unique(ports, json_path)
    return Netlist(top=top, ports=ports, instances=tuple(instances))


def _port_node(label: str, bit, bit_nodes: dict[int, str], where: Path) -> str:
    if not isinstance(bit, int):
        raise NetlistError(f"{where}: port bit {label} is tied to constant {bit!r}")
    node = spice_node(label)
    if bit in bit_nodes and bit_nodes[bit] != node:
        raise NetlistError(f"{where}: ports {bit_nodes[bit]} and {label} share one net")
    bit_nodes[bit] = node
    return node


def _bit_node(bits: list, bit_nodes: dict[int, str], where: str) -> str:
    if len(bits) != 1:
        raise NetlistError(f"{where}: a cell pin of {len(bits)} bits")
    bit = bits[0]
    if bit == "0":
        return SUPPLY_PINS["VSS"]
    if bit == "1":
        return SUPPLY_PINS["VDD"]
    if not isinstance(bit, int):
        raise NetlistError(f"{where}: connected to undriven constant {bit!r}")
    return bit_nodes.get(bit, f"net{bit}")


def _check_unique(ports: dict[str, tuple[str, str]], where: Path) -> None:
    nodes = [node for _, node in ports.values()]
    clash = {n for n in nodes if nodes.count(n) > 1 or n in SUPPLY_PINS.values() or n.startswith("net")}
    if clash:
        raise NetlistError(f"{where}: port node names clash: {', '.join(sorted(clash))}")


def instance_lines(netlist: Netlist, ports_by_cell: dict[str, list[str]]) -> list[str]:
    """One X line per instance, nodes in the kit subcircuit's port order."""
    lines = []
    for inst in netlist.instances:
        if inst.cell not in ports_by_cell:
            raise NetlistError(f"{netlist.top}: cell {inst.cell} of {inst.name} has no kit subcircuit")
        order = ports_by_cell[inst.cell]
        extra = set(inst.pins) - set(order)
        if extra:
            raise NetlistError(f"{netlist.top}: {inst.name} connects pins {sorted(extra)} that "
                               f"{inst.cell} lacks (ports {' '.join(order)})")
        nodes = []
        for pin in order:
            if pin in inst.pins:
                nodes.append(inst.pins[pin])
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                raise NetlistError(f"{netlist.top}: pin {pin} of {inst.name} ({inst.cell}) is unconnected")
        lines.append(f"X{spice_node(inst.name)} {' '.join(nodes)} {inst.cell}")
    return lines
