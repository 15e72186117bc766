"""Pin access of the row cells"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

SITE_NM = 460
ROW_NM = 2720
ORIENTATIONS = ("R0", "MX", "MY", "R180")

# met1's vertical tracks repeat every 0.34 um and the sites every 0.46 um, so 17 placements a site
# apart meet every offset between a cell and the tracks
TRACK_CLASSES = 17
GAP_SITES = 6

MARKER = "PIN ACCESS FINISHED"


class PinAccessError(Exception):
    pass


def read_macro(path):
    """Name, width in nm and signal pins of the one MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such LEF file")
    text = path.read_text(encoding="ascii", errors="replace")
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.M)
    if len(macros) != 1:
        raise PinAccessError(f"{path}: {len(macros)} MACRO statements, expected one")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if size is None:
        raise PinAccessError(f"{path}: no SIZE statement")
    width = round(float(size.group(1)) * 1000)
    if width <= 0 or width % SITE_NM:
        raise PinAccessError(f"{path}: width {size.group(1)} um is not a whole number of sites")
    signals = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        if re.search(r"USE\s+SIGNAL", body):
            signals.append(name)
    if not signals:
        raise PinAccessError(f"{path}: no signal pin")
    return macros[0], width, signals


def placements(macros, offsets=TRACK_CLASSES):
    """One instance for each cell, orientation and track offset, in rows well apart."""
    if not 1 <= offsets <= TRACK_CLASSES:
        raise PinAccessError(f"{offsets} track offsets, expected 1 to {TRACK_CLASSES}")
    widest = max(width for _, width, _ in macros) // SITE_NM
    stride = widest + GAP_SITES
    stride += (1 - stride) % TRACK_CLASSES
    placed = []
    row = 0
    for name, _, pins in macros:
        for orientation in ORIENTATIONS:
            for offset in range(offsets):
                x = (1 + offset * stride) * SITE_NM
                y = (1 + 2 * row) * ROW_NM
                placed.append((f"u_{name}_{orientation}_{offset}", name, pins, orientation, x, y))
            row += 1
    width = (2 + offsets * stride) * SITE_NM
    height = (2 + 2 * row) * ROW_NM
    return placed, width, height


def netlist(placed):
    lines = ["module pinaccess ();"]
    for instance, cell, pins, *_ in placed:
        wires = [f"{instance}_{pin}" for pin in pins]
        lines.append(f"  wire {', '.join(wires)};")
        connections = ", ".join(f".{pin}({instance}_{pin})" for pin in pins)
        lines.append(f"  {cell} {instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(tech_lef, tracks, lefs, verilog, placed, width, height, threads=1):
    lines = [f"read_lef {tech_lef}"]
    lines += [f"read_lef {lef}" for lef in lefs]
    lines += [f"read_verilog {verilog}", "link_design pinaccess",
              f"initialize_floorplan -die_area {{0 0 {width / 1000} {height / 1000}}} "
              f"-core_area {{0 0 {width / 1000} {height / 1000}}} -site unithd",
              f"source {tracks}",
              "set block [ord::get_db_block]"]
    for instance, _, _, orientation, x, y in placed:
        lines.append(f"set inst [$block findInst {instance}]")
        lines.append(f"$inst setOrient {orientation}")
        lines.append(f"$inst setLocation {x} {y}")
        lines.append("$inst setPlacementStatus PLACED")
    lines += ["set_routing_layers -signal met1-met5", f"set_thread_count {threads}", "pin_access",
              f'puts "{MARKER}"']
    return "\n".join(lines) + "\n"


def platform_files():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise PinAccessError("FLOW_HOME is not set, so the sky130hd platform cannot be found")
    platform = Path(home) / "platforms" / "sky130hd"
    tech = platform / "lef" / "sky130_fd_sc_hd.tlef"
    tracks = platform / "make_tracks.tcl"
    for path in (tech, tracks):
        if not path.is_file():
            raise PinAccessError(f"{path}: no such platform file")
    return tech, tracks


def misses(output):
    """Pins that the detailed router found no access point for."""
    return re.findall(r"No access point for (\S+) \((\S+)\)", output)


def run(lefs, run_dir, threads=1, offsets=TRACK_CLASSES, log=print):
    started = time.monotonic()
    macros = [read_macro(lef) for lef in lefs]
    placed, width, height = placements(macros, offsets)
    tech, tracks = platform_files()

    # Write the netlist and the script
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog = run_dir / "pinaccess.v"
    verilog.write_text(netlist(placed))
    tcl = run_dir / "pinaccess.tcl"
    tcl.write_text(script(tech, tracks, [Path(lef).resolve() for lef in lefs], verilog.resolve(),
                          placed, width, height, threads))

    # Run the detailed router's pin access
    log(f"pinaccess: {len(placed)} instances of {len(macros)} cells in {len(ORIENTATIONS)} orientations "
        f"and {offsets} track offsets")
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(tcl.resolve())], cwd=run_dir,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise PinAccessError("openroad is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise PinAccessError("openroad did not finish pin access in 600 s") from error
    output = result.stdout + result.stderr
    (run_dir / "pinaccess.out").write_text(output)

    found = misses(output)
    if found:
        names = ", ".join(f"{pin} of {cell}" for pin, cell in found)
        raise PinAccessError(f"no access point for {names}")
    if result.returncode != 0 or MARKER not in output:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise PinAccessError(f"openroad stopped (exit {result.returncode}) before pin access finished:\n{tail}")
    log(f"pinaccess: every pin has an access point ({time.monotonic() - started:.1f} s)")
    return len(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.pinaccess",
                                     description="Check that the detailed router reaches every signal pin.")
    parser.add_argument("lefs", nargs="+", help="LEF abstracts, one cell each")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args(argv)
    if args.threads < 1:
        parser.error("--threads must be at least 1")
    try:
        run(args.lefs, args.run_dir, threads=args.threads)
    except PinAccessError as error:
        print(f"pinaccess: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
