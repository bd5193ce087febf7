#!/usr/bin/env python3
"""Synthesise rtl/puck_seq.sv onto sg13g2_stdcell and write its SPICE netlist.

Usage (from the repository root):
    TMPDIR=/tmp python3 rtl/synth.py [--out cells/puck_seq.spice] [--build build/synth]

Yosys (read_slang built in) maps the RTL onto the typical 1.20 V library and writes a JSON
and a gate-level Verilog netlist into the build folder. The SPICE netlist instantiates the
kit's stdcell subcircuits, whose pins are ordered as in the stdcell SPICE file (the Verilog
order with VDD VSS last); the order is read from that file, never assumed.
"""
import argparse
import json
import os
import re
import subprocess
import sys

PORTS = ["clk", "rst_n", "sh_req", "ph", "in_sel", "sh", "first"]  # doc/phases.md
MAX_CELLS = 40

YOSYS_SCRIPT = """\
read_slang {rtl} --top puck_seq
synth -top puck_seq -flatten
dfflibmap -liberty {lib}
abc -liberty {lib}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty {lib}
write_json {build}/puck_seq.json
write_verilog -noattr {build}/puck_seq_syn.v
"""


def stdcell_pins(path):
    """Pin order of every .subckt in the stdcell SPICE file."""
    pins = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if m:
                pins[m.group(1)] = m.group(2).split()
    return pins


def net_names(module):
    """Name of every net bit: a port name where the bit is a port, else a readable name."""
    names = {}
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            sys.exit(f"port {port} is not one bit")
        names[bits[0]] = port
    for name, net in sorted(module["netnames"].items()):
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name"):
                continue
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
            names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{i}"
    return names


def write_spice(module, pins, out, header):
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            sys.exit(f"constant {bit} left in the netlist: tie cells expected")
        return names.setdefault(bit, f"n{bit}")

    lines = list(header)
    lines.append(".subckt puck_seq " + " ".join(PORTS) + " VDD VSS")
    for k, (inst, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if ctype not in pins:
            sys.exit(f"cell {ctype} has no stdcell subcircuit")
        conn = cell["connections"]
        order = pins[ctype]
        if sorted(order) != sorted(list(conn) + ["VDD", "VSS"]):
            sys.exit(f"pins of {ctype} differ: {order} vs {sorted(conn)}")
        nodes = []
        for pin in order:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            else:
                bits = conn[pin]
                if len(bits) != 1:
                    sys.exit(f"{inst}.{pin} is not one bit")
                nodes.append(net(bits[0]))
        lines.append(f"X{k} {' '.join(nodes)} {ctype}")
    lines.append(".ends puck_seq")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return len(module["cells"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default="rtl/puck_seq.sv")
    ap.add_argument("--out", default="cells/puck_seq.spice")
    ap.add_argument("--build", default="build/synth")
    args = ap.parse_args()

    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lib = f"{pdk}/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = f"{pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    os.makedirs(args.build, exist_ok=True)
    script = YOSYS_SCRIPT.format(rtl=args.rtl, lib=lib, build=args.build)
    with open(f"{args.build}/synth.ys", "w") as f:
        f.write(script)
    env = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    log = f"{args.build}/yosys.log"
    with open(log, "w") as f:
        r = subprocess.run(["yosys", "-q", "-l", log, "-s", f"{args.build}/synth.ys"],
                           stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        sys.exit(f"yosys failed, see {log}")

    with open(f"{args.build}/puck_seq.json") as f:
        module = json.load(f)["modules"]["puck_seq"]
    header = [
        "* puck_seq: conversion sequencer, sg13g2_stdcell netlist.",
        f"* Generated from {args.rtl} by `TMPDIR=/tmp python3 rtl/synth.py` (Yosys,",
        "* sg13g2_stdcell_typ_1p20V_25C.lib); do not edit. Pins: doc/phases.md.",
    ]
    n = write_spice(module, stdcell_pins(spice), args.out, header)
    print(f"puck_seq: {n} cells -> {args.out}")
    if n > MAX_CELLS:
        sys.exit(f"{n} cells exceed the budget of {MAX_CELLS}")


if __name__ == "__main__":
    main()
