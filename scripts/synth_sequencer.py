#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
OUT = ROOT / "build" / "sequencer"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = ["vdd", "vss", "clk", "en", "gain2", "bias_ok", "bias_en", "clk_en", "cm_rst", "ready", "g2"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
CLEAR_GATE = "clear_gate"
CLEAR_PINS = ("RESET_B", "SET_B")
CELL_PREFIX = "sky130_fd_sc_hd__"

# Cells kept out of the netlist
DONT_USE = [
    "sky130_fd_sc_hd__probe*",
    "sky130_fd_sc_hd__lpflow*",
    "sky130_fd_sc_hd__clkdlybuf*",
    "sky130_fd_sc_hd__dlygate*",
    "sky130_fd_sc_hd__dlymetal*",
    "sky130_fd_sc_hd__sdf*",
    "sky130_fd_sc_hd__edf*",
]

WIRE_BASE_FF = 1.0
WIRE_PER_FANOUT_FF = 0.5
YOSYS_TIMEOUT_S = 300


def yosys_script(json_path, verilog_path):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return f"""
read_liberty -lib {LIBRARY}
read_verilog -sv {RTL}
hierarchy -check -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty {LIBRARY} {dont_use}
opt -purge
abc -liberty {LIBRARY} {dont_use}
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert -noinit
stat -liberty {LIBRARY}
write_json {json_path}
write_verilog -noattr -noexpr {verilog_path}
"""


def run_yosys():
    OUT.mkdir(parents=True, exist_ok=True)
    json_path = OUT / "sequencer.json"
    verilog_path = OUT / "sequencer.v"
    script_path = OUT / "sequencer.ys"
    log_path = OUT / "yosys.log"
    script_path.write_text(yosys_script(json_path, verilog_path))

    # abc can hang on a temporary folder it can't use.
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(
            ["yosys", "-l", str(log_path), "-q", "-s", str(script_path)],
            env=environment,
            capture_output=True,
            text=True,
            timeout=YOSYS_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        sys.exit(f"yosys did not finish in {YOSYS_TIMEOUT_S} s, see {log_path}")
    except FileNotFoundError:
        sys.exit("yosys is not on PATH")

    if result.returncode != 0 or "ERROR" in result.stderr:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"yosys failed (exit {result.returncode}), see {log_path}")
    return json.loads(json_path.read_text())


def kit_port_orders():
    orders = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            orders[fields[1]] = fields[2:]
    return orders


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def name_nets(module):
    """Give every net bit one SPICE name, ports first, then public names."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}_{index}"

    public = []
    for name, info in module["netnames"].items():
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}[{index}]"
            public.append((bit, spice_name(label)))
    for bit, label in sorted(public, key=lambda item: (len(item[1]), item[1])):
        names.setdefault(bit, label)

    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if not isinstance(bit, str):
                    names.setdefault(bit, f"n{bit}")

    used = {"vdd", "vss"}
    for bit in sorted(names, key=str):
        label = names[bit]
        if label in used:
            label = f"{label}_n{bit}"
        names[bit] = label
        used.add(label)
    return names


def check_structure(module):
    gates = [cell for cell in module["cells"].values() if cell["type"] == CLOCK_GATE]
    if len(gates) != 1:
        sys.exit(f"expected one {CLOCK_GATE}, found {len(gates)}")
    gated = gates[0]["connections"]["GCLK"]
    if CLEAR_GATE not in module["cells"]:
        sys.exit(f"no cell {CLEAR_GATE} drives the flip-flops' clear")
    clear = module["cells"][CLEAR_GATE]["connections"]["X"]
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX):
            sys.exit(f"cell {name} is {kind}, not a kit cell")
        if "__dl" in kind and kind != CLOCK_GATE:
            sys.exit(f"cell {name} is a latch ({kind})")
        if "__df" in kind:
            clock = cell["connections"].get("CLK", cell["connections"].get("CLK_N"))
            if clock != gated:
                sys.exit(f"flip-flop {name} is not clocked by the clock gate")
            pins = [pin for pin in CLEAR_PINS if pin in cell["connections"]]
            if len(pins) != 1 or cell["connections"][pins[0]] != clear:
                sys.exit(f"flip-flop {name} is not cleared by {CLEAR_GATE}")


def write_spice(design, module, path):
    orders = kit_port_orders()
    names = name_nets(module)
    port_bits = {bit for info in module["ports"].values() for bit in info["bits"]}

    instances = []
    fanout = {}
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"{kind} is not in {KIT_SPICE}")
        public = not cell.get("hide_name", 0)
        label = spice_name(cell_name) if public else f"u{index}"
        directions = {pin: info["direction"] for pin, info in design["modules"][kind]["ports"].items()}
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits and directions[pin] == "output":
                pins.append(f"open_{label}_{pin.lower()}")
                continue
            if not bits:
                sys.exit(f"{cell_name} ({kind}) has no connection on {pin}")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"{cell_name} ({kind}) has constant {bit} on {pin}")
            pins.append(names[bit])
            if directions[pin] == "input":
                fanout[bit] = fanout.get(bit, 0) + 1
            else:
                fanout.setdefault(bit, 0)
        instances.append(f"x{label} {' '.join(pins)} {kind}")

    wires = []
    for bit in sorted(fanout, key=lambda bit: names[bit]):
        if bit in port_bits:
            continue
        load = WIRE_BASE_FF + WIRE_PER_FANOUT_FF * fanout[bit]
        wires.append(f"cw_{names[bit]} {names[bit]} vss {load:g}f $ wire")

    lines = [
        "* sequencer: generated by scripts/synth_sequencer.py from rtl/sequencer.sv",
        f"* {len(instances)} cells of sky130_fd_sc_hd; the kit's SPICE is not included",
        "",
        f".subckt sequencer {' '.join(PORTS)}",
        *instances,
        "",
        *wires,
        ".ends sequencer",
        "",
    ]
    path.write_text("\n".join(lines))
    return len(instances), len(wires)


def main():
    os.chdir(ROOT)
    design = run_yosys()
    module = design["modules"]["sequencer"]
    if set(module["ports"]) != set(PORTS) - {"vdd", "vss"}:
        sys.exit(f"sequencer has ports {sorted(module['ports'])}, expected {PORTS[2:]}")
    check_structure(module)

    netlist = OUT / "sequencer.spice"
    cells, wires = write_spice(design, module, netlist)
    print(f"wrote {netlist.relative_to(ROOT)}: {cells} cells, {wires} wire loads")


if __name__ == "__main__":
    main()
