# ============================================================================
# coupling.py   Clock coupling onto the pair gates, extracted core
# ============================================================================
"""Print each clock net's extracted coupling to the four pair gates.

usage: python3 layout/coupling.py [build/extracted/core.spice]
"""

import sys
from collections import defaultdict
from pathlib import Path

from merge_fingers import spice_number

CLOCKS = ("p1", "p1b", "p2", "p2b")
GATES = ("gsp", "gsn", "gfp", "gfn")
LIMIT_FF = 0.1


def coupling_ff(lines):
    pairs = defaultdict(float)
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            pairs[frozenset(words[1:3])] += spice_number(words[3]) * 1e15
    return pairs


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else "build/extracted/core.spice")
    pairs = coupling_ff(path.read_text().splitlines())
    nets = set().union(*pairs) if pairs else set()
    missing = [net for net in CLOCKS + GATES if net not in nets]
    if missing:
        sys.exit(f"expected nets {', '.join(missing)} in {path}, found none")

    print(f"{'clock':6} " + " ".join(f"{gate:>8}" for gate in GATES) + f" {'dS':>8} {'dF':>8}")
    worst = 0.0
    for clock in CLOCKS:
        c = [pairs[frozenset((clock, gate))] for gate in GATES]
        signal, feedback = c[0] - c[1], c[2] - c[3]
        worst = max(worst, abs(signal), abs(feedback))
        print(f"{clock:6} " + " ".join(f"{value:8.4f}" for value in c) + f" {signal:8.4f} {feedback:8.4f}")
    print(f"largest difference {worst:.4f} fF (limit {LIMIT_FF} fF)")
    return 0 if worst < LIMIT_FF else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
