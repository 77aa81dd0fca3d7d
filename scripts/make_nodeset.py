"""Write benches/nodeset.inc, nodeset_joined.inc, nodeset_buffer.inc and nodeset_bufin.inc: operating-point guesses for the filter, linear in vdd.

ngspice's gmin and source stepping do not find the working state of the class-AB buffers, so every
bench starts from these guesses. The script powers the schematic up in a transient at three
processes (tt at 27 C, ss and ff at -40 C) and two supplies, solves the operating point from where
each transient ends, and fits each node voltage as a + b * vdd within each process.
"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (2.7, 3.6)
NETLISTS = ("uvlo", "bias", "fdb_in", "fdb_out", "xzmirror", "cmfb", "fdcfoa_core", "fdcfoa", "kawlpf")
CORE_BLOCKS = ("xuvlo", "xbias", "xfdb1", "xfdb2", "xmirror", "xcmx", "xcmz", "xcmo")
FILTER_NETS = [f"xdut.{kind}{section}{side}" for kind in "yaxzo" for section in "12" for side in "pn"]

# one set of guesses for each process, linear in vdd; the slow and fast sets come from -40 C,
# where the tt set at 27 C left Newton short
PROCESSES = {"tt": ("mos_tt", "typ", 27), "ss": ("mos_ss", "wcs", -40), "ff": ("mos_ff", "bcs", -40)}
# the decks tell the processes apart by a parameter of the kit's corner libraries
SELECT = (".param process_ss={sg13g2_hv_nmos_mueo > 1.12 ? 1 : 0} process_ff={sg13g2_hv_nmos_mueo < 1.02 ? 1 : 0}"
          " process_tt={1 - process_ss - process_ff}")


def solve(vdd, process, folder):
    """Power the filter up in a transient, then solve the operating point from its final state."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    mos, passive, temperature = PROCESSES[process]
    head = [f".lib {models}/models/cornerMOShv.lib {mos}",
            f".lib {models}/models/cornerRES.lib res_{passive}",
            f".lib {models}/models/cornerCAP.lib cap_{passive}",
            f".lib {models}/models/cornerHBT.lib hbt_{passive}"]
    head += [f".include {ROOT}/netlist/{name}.sp" for name in NETLISTS]
    head += [f".param vdd={vdd}", f".temp {temperature}", ".option method=gear reltol=1e-4",
             f".include {ROOT}/benches/board.inc"]
    init = "\n".join(f"osdi {models}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\n{init}\n")

    # the supply threshold's trip stops the ramp with a timestep too small at 1e-4 at some
    # corners, so the ramp alone runs at 1e-5
    ramp = [f"power-up at {vdd} V"] + head + [".option reltol=1e-5", "vdd vdd 0 pwl(0 0 5u {vdd})", ".control",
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


def series_junctions():
    """Nets of a block that join two resistors and nothing else.

    LVS merges such a pair into one resistor, so the extracted core has no net of that name.
    """
    found = set()
    for block in ("uvlo", "bias", "fdb_in", "fdb_out", "xzmirror", "cmfb"):
        ports, uses, name = set(), {}, None
        for raw in (ROOT / "netlist" / f"{block}.sp").read_text().splitlines():
            words = raw.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, ports, uses = words[1], set(words[2:]), {}
            elif words[0].lower() == ".ends":
                found |= {(name, net) for net, kinds in uses.items()
                          if net not in ports and kinds == ["res", "res"]}
            elif name is not None:
                nodes = [w for w in words[1:] if "=" not in w]
                model, nodes = nodes[-1], nodes[:-1]
                kind = "res" if model == "rppd" else "other"
                for node in nodes[:2] if kind == "res" else nodes:
                    uses.setdefault(node, []).append(kind)
    return found


SUBCIRCUITS = {"xuvlo": "uvlo", "xbias": "bias", "xfdb1": "fdb_in", "xfdb2": "fdb_out", "xmirror": "xzmirror",
               "xcmx": "cmfb_x", "xcmz": "cmfb_z", "xcmo": "cmfb"}
JUNCTIONS = series_junctions()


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
        if (SUBCIRCUITS[parts[0]], parts[1]) in JUNCTIONS:
            return None
        return f"{match.group(1)}.{parts[0]}_{parts[1]}"
    if len(parts) == 3 and parts[0] in CORE_BLOCKS and parts[1] == "xcore":
        # a net of the common core that each cmfb cell holds
        if ("cmfb_core", parts[2]) in JUNCTIONS:
            return None
        return f"{match.group(1)}.{'_'.join(parts)}"
    if len(parts) == 3 and parts[0] in CORE_BLOCKS and parts[2] in ("t", "s1"):
        # the thermal node and the substrate node of a kit hbt; without a guess on the thermal
        # node the hot corners meet a nan in its self-heating, and without one on the substrate
        # node Newton fails at 125 C on the extracted core
        return f"{match.group(1)}.{parts[0]}_{parts[1]}.{parts[2]}"
    return None


def fit(solutions, name):
    """The guess of one node: for each process a + b vdd from its two supplies."""
    terms = []
    for process in PROCESSES:
        low, high = (solutions[process, vdd][name] for vdd in SUPPLIES)
        slope = (high - low) / (SUPPLIES[1] - SUPPLIES[0])
        terms.append(f"process_{process}*({low - slope * SUPPLIES[0]:.4f}+{slope:.4f}*vdd)")
    return "{" + "+".join(terms) + "}"


def main():
    jobs = [(process, vdd) for process in PROCESSES for vdd in SUPPLIES]
    with tempfile.TemporaryDirectory() as base, ThreadPoolExecutor(max_workers=3) as pool:
        folders = {job: Path(base) / f"{job[0]}_{job[1]}" for job in jobs}
        for folder in folders.values():
            folder.mkdir()
        found = dict(zip(jobs, pool.map(lambda job: solve(job[1], job[0], folders[job]), jobs)))
    for (process, vdd), solution in found.items():
        check(solution, vdd)
    common = set.intersection(*(set(solution) for solution in found.values()))

    lines = ["* generated by scripts/make_nodeset.py; do not edit",
             "* operating-point guesses for the filter with its drawn core, by process, linear in vdd", SELECT]
    for name in sorted(common):
        node = wanted(name)
        if node is not None:
            lines.append(f".nodeset v({node})={fit(found, name)}")
    for kind in ("cmx", "cmz", "cmo"):
        lines.append(f".param guess_{kind}={fit(found, f'v(xdut.xa1.{kind})')}")
    # the z loop's integrator, for the step testbench that holds z
    lines.append(f".param guess_zint={fit(found, 'v(xdut.xa1.xcore.xcmz.xcore.integrator)')}")
    (ROOT / "benches/nodeset.inc").write_text("\n".join(lines) + "\n")
    print(f"benches/nodeset.inc: {len(lines) - 3} lines")

    joined = ["* generated by scripts/make_nodeset.py; do not edit",
              "* the joined control nets of fdcfoa.sp, for testbenches that use it as it is"]
    for amp in "12":
        joined.append(f".nodeset v(xdut.xa{amp}.cmx)={{guess_cmx}} v(xdut.xa{amp}.cmz)={{guess_cmz}}"
                      f" v(xdut.xa{amp}.cmo)={{guess_cmo}}")
    (ROOT / "benches/nodeset_joined.inc").write_text("\n".join(joined) + "\n")

    # each buffer alone (benches/buffers.inc), named as in the core of its op-amp
    alone = ["* generated by scripts/make_nodeset.py; do not edit",
             "* each buffer alone with its bias cell and loops, from the op-amp that it sits in", SELECT]
    input_alone = ["* generated by scripts/make_nodeset.py; do not edit",
                   "* the input buffer alone, for decks without the output buffer", SELECT]
    for fixture in FIXTURES:
        for name in sorted(common):
            new = fixture.rename(name[2:-1])
            if new is not None:
                alone.append(f".nodeset v({new})={fit(found, name)}")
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
            ("nbias", "pbias", "abn", "abp", "enable", "enable_b", "g1pp", "g1np", "g1pn", "g1nn", "ocm_level"),
            {"xdut.z1p": "zp", "xdut.z1n": "zn", "xdut.xa1.cmx": "cmxi", "xdut.xa1.cmz": "cmzi"}),
    Fixture("xbufout", "xdut.xa2.xcore.", ("xuvlo", "xbias", "xfdb2", "xcmo"),
            ("nbias", "pbias", "abn", "abp", "enable", "enable_b", "g2pp", "g2np", "g2pn", "g2nn", "ocm_level"),
            {"xdut.xa2.cmo": "cmoi"}),
)


if __name__ == "__main__":
    main()
