import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict

# Sums every extracted capacitor on each net of a flat netlist, coupling included, and splits
# off the part that belongs to the MIMs themselves. Each MIM size is extracted alone in Magic
# (plates to substrate, and top plate to bottom plate outside the MIM's own value), and those
# figures are taken off the nets its plates sit on. The rest is the net's wiring.
path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/cgab_core.spice"
nets = sys.argv[2:] or ["outp", "outn", "v3p", "v3n", "inp", "inn", "g1p", "g1n", "g3p", "g3n"]
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    number, prefix = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)", text).groups()
    return float(number) * SCALE[prefix]


def lone_mim(width, length):
    """Returns (top to substrate, bottom to substrate, top to bottom) of one MIM alone, in F."""
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "mim.tcl")
        with open(script, "w") as out:
            out.write(f"""load lone -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xc w {width} l {length}
select top cell
extract do local
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o lone.spice
quit -noprompt
""")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True)
        terms = {}
        with open(os.path.join(folder, "lone.spice")) as netlist:
            for line in netlist:
                fields = line.split()
                if len(fields) >= 4 and fields[0].upper().startswith("C"):
                    terms[frozenset(fields[1:3])] = value(fields[3])
    top, bottom = "xc/C1", "xc/C2"
    return (terms.get(frozenset([top, "sub"]), 0.0), terms.get(frozenset([bottom, "sub"]), 0.0),
            terms.get(frozenset([top, bottom]), 0.0))


total = defaultdict(float)
mims = []
with open(path) as netlist:
    for line in netlist:
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            for net in fields[1:3]:
                total[net] += value(fields[3])
        elif len(fields) >= 4 and fields[3] == "cap_cmim":
            sizes = dict(field.split("=") for field in fields[4:])
            mims.append((fields[1], fields[2], sizes["w"].rstrip("u"), sizes["l"].rstrip("u")))

plates = defaultdict(float)
lone = {}
for top, bottom, width, length in mims:
    if (width, length) not in lone:
        lone[width, length] = lone_mim(width, length)
    to_substrate_top, to_substrate_bottom, between = lone[width, length]
    plates[top] += to_substrate_top + between
    plates[bottom] += to_substrate_bottom + between

print(f"{'net':8s} {'total':>8s} {'plates':>8s} {'wiring':>8s}  (fF)")
for net in nets:
    print(f"{net:8s} {total[net] * 1e15:8.1f} {plates[net] * 1e15:8.1f} "
          f"{(total[net] - plates[net]) * 1e15:8.1f}")
