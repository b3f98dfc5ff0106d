import sys
from collections import defaultdict

# Sums every extracted capacitor on each net, coupling included, from a flat netlist.
path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/cgab_core.spice"
nets = sys.argv[2:] or ["outp", "outn", "v3p", "v3n", "inp", "inn", "g1p", "g1n", "g3p", "g3n"]
total = defaultdict(float)
with open(path) as netlist:
    for line in netlist:
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = float(fields[3])
        for net in fields[1:3]:
            total[net] += value
for net in nets:
    print(f"{net:8s} {total[net] * 1e15:7.1f} fF")
