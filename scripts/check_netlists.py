#!/usr/bin/env python3
# Netlist rules of the circuits
"""Checks that every block is transistors, R and C only, with the planned ports,
scaled passives and a wire load on each net that it drives."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Port order and direction of every block (o marks the outputs)
PORTS = {
    "ref_buffer": "ref_in ref_p:o ref_n:o ref_pfd:o vctrl vbn band0 band1 band2 vdd vss",
    "mux_stage": "in_p in_n ref_p ref_n sel sel_b out_p:o out_n:o vctrl vbn band0 band1 band2 vdd vss",
    "delay_stage": "in_p in_n out_p:o out_n:o vctrl vbn band0 band1 band2 vdd vss",
    "replica_bias": "vctrl vbn:o band0 band1 band2 en vdd vss",
    "ring_to_cmos": "in_p in_n out:o vdd vss",
    "divider": "clk nsel0 nsel1 en tc:o fb:o vdd vss",
    "select_logic": "tc ph_a ph_b inj_en sel:o sel_b:o det_win:o vdd vss",
    "pfd": "ref fb rst up:o up_b:o dn:o dn_b:o vdd vss",
    "charge_pump": "up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 out:o vdd vss",
    "loop_filter": "in out:o vdd vss",
    "sampling_detector": "ref_p ref_n ring_p ring_n det_win early:o vdd vss",
    "output_buffer": "in_p in_n clk_out:o vdd vss",
}
SUPPLIES = {"vdd", "vss", "0"}
DEVICE_MODEL = re.compile(r"[np]mos_(rvt|lvt|slvt)$", re.I)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(path):
    """Subcircuits of a file as {name: (ports, [element words])}."""
    circuits, current = {}, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1]
            circuits[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            raise ValueError(f"{path.name}: control line outside the rules: {line}")
        elif current is None:
            raise ValueError(f"{path.name}: element outside a subcircuit: {line}")
        else:
            circuits[current][1].append(words)
    return circuits


def check_block(name, circuits, known):
    """Problems of one block, as a list of strings."""
    problems = []
    planned = PORTS[name].split()
    ports, elements = circuits.get(name, (None, None))
    if ports is None:
        return [f"{name}: no .subckt {name}"]
    if [port.split(":")[0] for port in planned] != ports:
        problems.append(f"{name}: ports {' '.join(ports)} differ from the plan")
    for other in circuits:
        if other != name and not other.startswith(name + "_"):
            problems.append(f"{name}: private subcircuit {other} must be named {name}_...")
    outputs = {port.split(":")[0] for port in planned if port.endswith(":o")}
    for subckt, (sub_ports, sub_elements) in circuits.items():
        driven, loaded = set(), set()
        for words in sub_elements:
            kind = words[0][0].lower()
            if kind in "nm":
                if len(words) < 6 or not DEVICE_MODEL.match(words[5]):
                    problems.append(f"{subckt}: {words[0]} is not a kit FinFET")
                    continue
                if not any(re.fullmatch(r"nfin=\d+", word.lower()) for word in words[6:]):
                    problems.append(f"{subckt}: {words[0]} has no whole-number nfin")
                driven.update(words[1:4])
            elif kind == "r":
                if not re.fullmatch(r"\{.*\*\s*res_scale\s*\}", " ".join(words[3:])):
                    problems.append(f"{subckt}: {words[0]} is not scaled by res_scale")
                driven.update(words[1:3])
            elif kind == "c":
                value = " ".join(words[3:])
                if value == "{wire_cap}":
                    if words[2].lower() != "vss":
                        problems.append(f"{subckt}: wire load {words[0]} does not return to vss")
                    loaded.add(words[1])
                elif not re.fullmatch(r"\{.*\*\s*cap_scale\s*\}", value):
                    problems.append(f"{subckt}: {words[0]} is not scaled by cap_scale")
            elif kind == "x":
                model = [word for word in words[1:] if "=" not in word][-1]
                if model not in circuits and model not in known:
                    problems.append(f"{subckt}: {words[0]} uses unknown subcircuit {model}")
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                driven.update(nodes)
            else:
                problems.append(f"{subckt}: element {words[0]} is neither a transistor, R, C nor a block")
        inputs = set(sub_ports) - (outputs if subckt == name else set())
        if subckt != name:
            continue
        missing = sorted(node for node in driven - SUPPLIES - inputs if node not in loaded)
        if missing:
            problems.append(f"{name}: nets without a wire load: {' '.join(missing)}")
    return problems


def main(names):
    problems = []
    known = set(PORTS)
    for name in names or sorted(PORTS):
        path = ROOT / "circuits" / f"{name}.sp"
        if not path.exists():
            problems.append(f"{name}: circuits/{name}.sp is missing")
            continue
        try:
            problems += check_block(name, parse(path), known)
        except ValueError as error:
            problems.append(str(error))
        print(f"checked {name}")
    for problem in problems:
        print("netlist:", problem)
    print(f"{len(PORTS) if not names else len(names)} blocks checked, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
