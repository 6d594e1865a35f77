#!/usr/bin/env python3
"""Sequencer bench: RTL and gate netlist under seq_tb, and the output drivers."""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
MODELS = [os.path.join(KIT, "sg13g2_stdcell.v"), os.path.join(KIT, "sg13g2_udp.v")]
BENCH = os.path.join(ROOT, "benches/seq_tb.sv")
RTL = os.path.join(ROOT, "rtl/seq.sv")
GATES = os.path.join(ROOT, "build/seq/seq.v")
GATES_JSON = os.path.join(ROOT, "build/seq/seq.json")

# Icarus parses the kit's specify blocks and apologises for each ifnone path
NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


def stop(message):
    print(f"seq_bench: {message}", flush=True)
    sys.exit(1)


def simulate(name, sources, work):
    """Compile and run seq_tb on one netlist, and return its two counts."""
    image = os.path.join(work, f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", f'-DNETLIST="{name}"', "-o", image, BENCH] + sources + MODELS
    print(f"{name}: compiling", flush=True)
    result = subprocess.run(compile_command, capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines() if not NOISE.search(line)]
    for line in messages:
        print(f"{name}: {line}")
    if result.returncode != 0 or not os.path.exists(image):
        stop(f"{name} does not compile")

    print(f"{name}: simulating", flush=True)
    counts = {}
    log_path = os.path.join(work, f"{name}.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", image], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = re.match(r"^(failures|unknown_outputs) = (\d+)$", line.strip())
            if match:
                counts[match.group(1)] = int(match.group(2))
            elif "$finish" not in line:
                print(f"{name}: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0 or set(counts) != {"failures", "unknown_outputs"}:
        stop(f"{name} simulation ended without its result lines (exit {process.returncode}, log {log_path})")
    print(f"{name}: {counts['failures']} failed checks, {counts['unknown_outputs']} outputs unknown after reset", flush=True)
    return counts


def check_drivers():
    """pd, rst and valid each come from a flop, or from one gate fed only by en, rst_n and flops."""
    with open(GATES_JSON) as handle:
        module = json.load(handle)["modules"]["seq"]
    ports = {module["ports"][name]["bits"][0]: name for name in module["ports"]}
    drivers = {}
    for instance, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = (instance, cell, pin)

    def is_flop(cell):
        return "CLK" in cell["connections"] and "lgcp" not in cell["type"]

    failures = 0
    for name in ("pd", "rst", "valid"):
        bit = module["ports"][name]["bits"][0]
        if bit not in drivers:
            print(f"gates: {name} has no driver")
            failures += 1
            continue
        instance, cell, _ = drivers[bit]
        if is_flop(cell):
            print(f"gates: {name} comes from flop {instance} ({cell['type']})")
            continue
        inputs = [bits[0] for pin, bits in cell["connections"].items() if cell["port_directions"][pin] == "input"]
        loose = []
        for input_bit in inputs:
            if ports.get(input_bit) in ("en", "rst_n"):
                continue
            source = drivers.get(input_bit)
            if source and is_flop(source[1]):
                continue
            loose.append(source[0] if source else str(input_bit))
        if loose:
            print(f"gates: {name} comes from {instance} ({cell['type']}), fed by logic {', '.join(loose)}, so it can glitch")
            failures += 1
        else:
            print(f"gates: {name} comes from one gate {instance} ({cell['type']}) fed by en, rst_n and flops")

    bit = module["ports"]["gclk"]["bits"][0]
    source = drivers.get(bit)
    if not source or source[1]["type"] != "sg13g2_lgcp_1":
        print("gates: gclk does not come straight from sg13g2_lgcp_1")
        failures += 1
    return failures


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            stop(f"missing tool {tool}")
    for path in [BENCH, RTL, GATES, GATES_JSON] + MODELS:
        if not os.path.exists(path):
            stop(f"missing file {path} (make seq writes the gate netlist)")

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/seq/bench")
    os.makedirs(work, exist_ok=True)

    rtl = simulate("rtl", [RTL], work)
    gates = simulate("gates", [GATES], work)
    structure = check_drivers()

    print(f"failures = {rtl['failures'] + gates['failures'] + structure}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")


if __name__ == "__main__":
    main()
