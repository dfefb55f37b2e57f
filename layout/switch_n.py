#!/usr/bin/env python3
# ============================================================================
# switch_n.py     low-side power switch layout and schematic
# ============================================================================

import sys

from gainbridge.layout.switch import main

if __name__ == "__main__":
    sys.exit(main(["switch_n", *sys.argv[1:]]))
