"""Write benches/nodeset.inc, nodeset_joined.inc, nodeset_buffer.inc and nodeset_bufin.inc: operating-point guesses for the filter, linear in vdd.

ngspice's gmin and source stepping do not find the working state of the class-AB buffers, so every
bench starts from these guesses. The script powers the filter up in a transient at typical process and
27 C for two supplies, solves the operating point from where the transient ends, and fits each
node voltage as a + b * vdd.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (2.7, 3.6)
NETLISTS = ("uvlo", "bias", "fdb_in", "fdb_out", "xzmirror", "cmfb", "fdcfoa_core", "fdcfoa", "kawlpf")
CORE_BLOCKS = ("xuvlo", "xbias", "xfdb1", "xfdb2", "xmirror", "xcmx", "xcmz", "xcmo")
FILTER_NETS = [f"xdut.{kind}{section}{side}" for kind in "yaxzo" for section in "12" for side in "pn"]

def solve(vdd, folder):
    """Power the filter up in a transient, then solve the operating point from its final state."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    head = [f".lib {models}/models/cornerMOShv.lib mos_tt",
            f".lib {models}/models/cornerRES.lib res_typ",
            f".lib {models}/models/cornerCAP.lib cap_typ",
            f".lib {models}/models/cornerHBT.lib hbt_typ"]
    head += [f".include {ROOT}/netlist/{name}.sp" for name in NETLISTS]
    head += [f".param vdd={vdd}", ".temp 27", ".option method=gear reltol=1e-4",
             f".include {ROOT}/benches/board.inc"]
    init = "\n".join(f"osdi {models}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\n{init}\n")

    ramp = [f"power-up at {vdd} V"] + head + ["vdd vdd 0 pwl(0 0 5u {vdd})", ".control",
            "set num_threads=1", "tran 20n 40u", "set filetype=ascii", "write final.raw", ".endc", ".end"]
    run(folder, "ramp.sp", ramp)
    final = read_raw(folder / "final.raw", last=True)
    guesses = "\n".join(f".nodeset v({name[2:-1]})={value:.4f}" for name, value in final.items()
                        if name.startswith("v(") and not name.endswith(".dt)") and name != "v(vdd)")

    point = [f"operating point at {vdd} V"] + head + ["vdd vdd 0 dc {vdd}", guesses, ".control",
             "set num_threads=1", "op", "set filetype=ascii", "write op.raw", ".endc", ".end"]
    run(folder, "op.sp", point)
    return read_raw(folder / "op.raw")


def run(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or any(line.startswith("Error") for line in result.stdout.splitlines()):
        sys.exit(f"ngspice failed on {name}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")


def read_raw(path, last=False):
    """Node values of an ASCII raw file: its only point, or with last set, its last point."""
    lines = path.read_text().splitlines()
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    names = []
    position = lines.index("Variables:") + 1
    while lines[position] != "Values:":
        names.append(lines[position].split()[1])
        position += 1
    tokens = " ".join(lines[position + 1:]).split()
    if len(tokens) != points * (len(names) + 1):
        sys.exit(f"{path}: {points} points of {len(names)} variables expected")
    if points != 1 and not last:
        sys.exit(f"{path}: {points} points where one was expected")
    values = tokens[-len(names):]
    return {name: float(value) for name, value in zip(names, values)}


def check(solution, vdd):
    """Refuse a solution whose common modes are not near vdd/2, such as a latched buffer."""
    for node in FILTER_NETS:
        value = solution[f"v({node})"]
        if abs(value - vdd / 2) > 0.1:
            sys.exit(f"{node} is {value:.3f} V at vdd {vdd} V: not the working state")


def wanted(name):
    """The node's name in the filter with the drawn core, or None where it has no such net.

    The extracted core is flat: a net of one of its blocks is named block_net, a device's
    inner node block_device.node, and the nodes inside the kit's resistors do not exist there.
    """
    match = re.fullmatch(r"v\((.*)\)", name)
    if not match or match.group(1).endswith(".dt"):
        return None
    node = match.group(1)
    if node in FILTER_NETS:
        return node
    match = re.fullmatch(r"(xdut\.xa[12]\.xcore)\.([a-z0-9_.]+)", node)
    if not match:
        return None
    parts = match.group(2).split(".")
    if len(parts) == 1:
        return node
    if len(parts) == 2 and parts[0] in CORE_BLOCKS:
        return f"{match.group(1)}.{parts[0]}_{parts[1]}"
    if len(parts) == 3 and parts[0] in CORE_BLOCKS and parts[2] in ("t", "s1"):
        # the thermal node and the substrate node of a kit hbt; without a guess on the thermal
        # node the hot corners meet a nan in its self-heating, and without one on the substrate
        # node Newton fails at 125 C on the extracted core
        return f"{match.group(1)}.{parts[0]}_{parts[1]}.{parts[2]}"
    return None


def main():
    solutions = []
    for vdd in SUPPLIES:
        with tempfile.TemporaryDirectory() as folder:
            solutions.append(solve(vdd, Path(folder)))
        check(solutions[-1], vdd)
    lines = ["* generated by scripts/make_nodeset.py; do not edit",
             "* operating-point guesses for the filter with its drawn core, from tt at 27 C, linear in vdd"]
    for name in sorted(solutions[0]):
        node = wanted(name)
        if node is None or name not in solutions[1]:
            continue
        slope = (solutions[1][name] - solutions[0][name]) / (SUPPLIES[1] - SUPPLIES[0])
        offset = solutions[0][name] - slope * SUPPLIES[0]
        lines.append(f".nodeset v({node})={{{offset:.4f}+{slope:.4f}*vdd}}")
    for kind in ("cmx", "cmz", "cmo"):
        name = f"v(xdut.xa1.{kind})"
        slope = (solutions[1][name] - solutions[0][name]) / (SUPPLIES[1] - SUPPLIES[0])
        offset = solutions[0][name] - slope * SUPPLIES[0]
        lines.append(f".param guess_{kind}={{{offset:.4f}+{slope:.4f}*vdd}}")
    (ROOT / "benches/nodeset.inc").write_text("\n".join(lines) + "\n")
    print(f"benches/nodeset.inc: {len(lines) - 2} lines")

    joined = ["* generated by scripts/make_nodeset.py; do not edit",
              "* the joined control nets of fdcfoa.sp, for testbenches that use it as it is"]
    for amp in "12":
        joined.append(f".nodeset v(xdut.xa{amp}.cmx)={{guess_cmx}} v(xdut.xa{amp}.cmz)={{guess_cmz}}"
                      f" v(xdut.xa{amp}.cmo)={{guess_cmo}}")
    (ROOT / "benches/nodeset_joined.inc").write_text("\n".join(joined) + "\n")

    # each buffer alone (benches/buffers.inc), named as in the core of its op-amp
    alone = ["* generated by scripts/make_nodeset.py; do not edit",
             "* each buffer alone with its bias cell and loops, from the op-amp that it sits in"]
    input_alone = ["* generated by scripts/make_nodeset.py; do not edit",
                   "* the input buffer alone, for decks without the output buffer"]
    for fixture in FIXTURES:
        for name in sorted(solutions[0]):
            new = fixture.rename(name[2:-1])
            if new is None or name not in solutions[1]:
                continue
            slope = (solutions[1][name] - solutions[0][name]) / (SUPPLIES[1] - SUPPLIES[0])
            offset = solutions[0][name] - slope * SUPPLIES[0]
            alone.append(f".nodeset v({new})={{{offset:.4f}+{slope:.4f}*vdd}}")
            if fixture.instance == "xbufin":
                input_alone.append(alone[-1])
    (ROOT / "benches/nodeset_buffer.inc").write_text("\n".join(alone) + "\n")
    # ngspice stops on a guess for a subcircuit instance that the deck does not place
    (ROOT / "benches/nodeset_bufin.inc").write_text("\n".join(input_alone) + "\n")


class Fixture:
    """A buffer-alone subcircuit whose inner names are those of one op-amp's core."""

    def __init__(self, instance, core, blocks, nets, joined):
        self.instance = instance
        self.core = core
        self.blocks = blocks
        self.nets = nets
        self.joined = joined

    def rename(self, node):
        if node.endswith(".dt"):
            return None
        if node in self.joined:
            return f"{self.instance}.{self.joined[node]}"
        if not node.startswith(self.core):
            return None
        inner = node[len(self.core):]
        if inner in self.nets or inner.split(".")[0] in self.blocks and "." in inner:
            return f"{self.instance}.{inner}"
        return None


FIXTURES = (
    Fixture("xbufin", "xdut.xa1.xcore.", ("xuvlo", "xbias", "xfdb1", "xmirror", "xczp", "xczn", "xcmx", "xcmz"),
            ("nbias", "pbias", "abn", "abp", "enable", "enable_b", "g1pp", "g1np", "g1pn", "g1nn"),
            {"xdut.z1p": "zp", "xdut.z1n": "zn", "xdut.xa1.cmx": "cmxi", "xdut.xa1.cmz": "cmzi"}),
    Fixture("xbufout", "xdut.xa2.xcore.", ("xuvlo", "xbias", "xfdb2", "xcmo"),
            ("nbias", "pbias", "abn", "abp", "enable", "enable_b", "g2pp", "g2np", "g2pn", "g2nn"),
            {"xdut.xa2.cmo": "cmoi"}),
)


if __name__ == "__main__":
    main()
