"""Wake-up counter as a SPICE subcircuit of sky130_fd_sc_hd cells, from Yosys."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "wakeup_counter"
PORTS = ["clk_ref", "pd", "clk_ok"]
CLOCK_GATE = "clk_gated"

# the platform's own exclusions: power-domain and probe cells
DONT_USE = ["*lpflow*", "*probe*"]

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}


class GateError(Exception):
    pass


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise GateError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise GateError(f"{path} is missing")
    return liberty, spice


def synthesise(source, liberty, work):
    netlist = work / "gates.json"
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "check -assert",
        f"write_json {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise GateError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return json.loads(netlist.read_text())


def kit_cells(spice):
    """Every subcircuit of the kit: its pin order and its lines."""
    cells = {}
    name = None
    for line in spice.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            cells[name] = {"pins": words[2:], "lines": [line]}
        elif name:
            cells[name]["lines"].append(line)
            if words[:1] == [".ends"]:
                name = None
    return cells


def net_names(module):
    """One name a bit, preferring names written in the RTL."""
    names = {}
    for name, net in module["netnames"].items():
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    names[bit] = f"n{bit}"
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT:
            raise GateError(f"undriven constant {bit!r} in the netlist")
        return CONSTANT[bit]
    return names[bit]


def check_clock_gate(module, names):
    """The clock gate must come out of synthesis as one cell fed by both pins."""
    gate_bit = module["netnames"][CLOCK_GATE]["bits"][0]
    drivers = [cell for cell in module["cells"].values()
               if any(cell["port_directions"][port] == "output" and bits == [gate_bit]
                      for port, bits in cell["connections"].items())]
    if len(drivers) != 1:
        raise GateError(f"{CLOCK_GATE} has {len(drivers)} drivers")
    inputs = {names.get(bits[0]) for port, bits in drivers[0]["connections"].items()
              if drivers[0]["port_directions"][port] == "input"}
    if inputs != {"clk_ref", "pd"}:
        raise GateError(f"{CLOCK_GATE} is made as {drivers[0]['type']} from {sorted(inputs)}, not one gate of clk_ref and pd")
    return drivers[0]["type"]


def subcircuit(module, cells):
    names = net_names(module)
    for port in PORTS:
        if port not in module["ports"]:
            raise GateError(f"port {port} is missing")
    gate = check_clock_gate(module, names)

    instances = []
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise GateError(f"{kind} is not a cell of the kit's SPICE")
        used.add(kind)
        nodes = []
        for pin in cells[kind]["pins"]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in cell["connections"]:
                nodes.append(net_of(cell["connections"][pin][0], names))
            else:
                raise GateError(f"pin {pin} of {kind} ({name}) is not connected")
        instances.append(f"x{index} {' '.join(nodes)} {kind}")

    counts = {kind: sum(cell["type"] == kind for cell in module["cells"].values()) for kind in sorted(used)}
    lines = [f".subckt {TOP} {' '.join(PORTS)} vdd vss"]
    lines += [f"* {count} {kind}" for kind, count in counts.items()]
    lines += [f"* clock gate {gate}"]
    lines += instances
    lines += [f".ends {TOP}", ""]
    for kind in sorted(used):
        lines += cells[kind]["lines"] + [""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, default=ROOT / "rtl" / "wakeup_counter.sv")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        liberty, spice = kit_paths()
        with tempfile.TemporaryDirectory() as work:
            design = synthesise(arguments.source.resolve(), liberty, Path(work))
        module = design["modules"][TOP]
        lines = subcircuit(module, kit_cells(spice))
    except (GateError, KeyError) as error:
        sys.exit(f"gates: {error}")

    header = [
        "* generated by flow/gates.py from rtl/wakeup_counter.sv with Yosys, sky130_fd_sc_hd; do not edit",
        "* the kit's cells carry no junction areas, so junction leakage and capacitance are missing",
    ]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(header + lines))


if __name__ == "__main__":
    main()
