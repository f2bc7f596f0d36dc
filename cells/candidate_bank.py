#!/usr/bin/env python3
"""Write cells/candidate_bank.spice, the eight candidate pairs and their drain switches."""

from pathlib import Path

PAIRS = 8
OUTPUT = Path(__file__).with_suffix(".spice")

# First pair, with the reason for each size
# The pairs are as wide and short as 144 um2 and the kit's 1.5 um floor allow, for weak inversion at
# the closed-loop current. The 3 nm length draw then adds 0.1 mV a device.
FIRST = """\
XPA{n} da{n} in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8 ; 144 um2 a side, gm/Id 19 at 3 uA, pair sigma 0.57 mV
XPB{n} db{n} in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8 ; as XPA{n}
XSA{n} da{n} straight{n} fold_a vss sg13_hv_nmos w=2u l=0.5u ; switch drop under 3 mV at 3 uA
XSB{n} db{n} straight{n} fold_b vss sg13_hv_nmos w=2u l=0.5u ; as XSA{n}
XCA{n} da{n} crossed{n} fold_b vss sg13_hv_nmos w=2u l=0.5u ; as XSA{n}
XCB{n} db{n} crossed{n} fold_a vss sg13_hv_nmos w=2u l=0.5u ; as XSA{n}
"""

# Every other pair, sized as the first
REPEAT = """\
XPA{n} da{n} in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB{n} db{n} in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA{n} da{n} straight{n} fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB{n} db{n} straight{n} fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA{n} da{n} crossed{n} fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB{n} db{n} crossed{n} fold_a vss sg13_hv_nmos w=2u l=0.5u
"""

def netlist():
    ports = " ".join([f"straight{n}" for n in range(PAIRS)] + [f"crossed{n}" for n in range(PAIRS)])
    parts = ["* candidate bank",
             "* Written by cells/candidate_bank.py; edit the script, not this file.",
             f".subckt candidate_bank vdd vss tail in_a in_b fold_a fold_b {ports}", ""]
    for n in range(PAIRS):
        parts.append(f"* Pair {n}")
        parts.append((FIRST if n == 0 else REPEAT).format(n=n))
    parts.append(".ends candidate_bank")
    return "\n".join(parts) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")
