#!/usr/bin/env python3
"""Phase latch sizes"""

import sys

# The phase latch is built from kit standard cells alone, so it has no sized device.
CELLS = ("xseta sg13g2_dfrbp_1", "xsetb sg13g2_dfrbp_1", "xenb sg13g2_inv_1", "xclear sg13g2_a21oi_1")


def main():
    for cell in CELLS:
        print(f"# {cell}: kit cell, no sizes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
