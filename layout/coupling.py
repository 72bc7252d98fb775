import sys

from collections import defaultdict

BITS = 5

path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/vco_core.spice"
coupling = defaultdict(float)
nets = set()
with open(path) as netlist:
    for text in netlist:
        words = text.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        a, b = words[1].lower(), words[2].lower()
        nets.update((a, b))
        for line, tank in ((a, b), (b, a)):
            if tank in ("tankp", "tankn"):
                coupling[line, tank] += float(words[3])

# gate lines must couple to both trunks alike, code lines as little as possible
failed = False
for name in [f"xbank_gate{bit}" for bit in range(BITS)] + [f"code{bit}" for bit in range(BITS)]:
    if name not in nets:
        print(f"{name}: not in {path}")
        failed = True
        continue
    p, n = coupling[name, "tankp"] * 1e15, coupling[name, "tankn"] * 1e15
    larger = max(p, n)
    imbalance = abs(p - n) / larger * 100 if larger > 0 else 0.0
    ok = imbalance <= 10 and (name.startswith("code") or min(p, n) > 0)
    failed |= not ok
    print(f"{name:12s} to tankp {p:7.3f} fF  to tankn {n:7.3f} fF  imbalance {imbalance:5.1f}%  {'ok' if ok else 'FAIL'}")
sys.exit(1 if failed else 0)
