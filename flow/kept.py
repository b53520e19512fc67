"""Kit instances that a block's RTL names, one 'instance master' line each, from Yosys's JSON."""
import json
import sys

design = json.load(open(sys.argv[1]))
top = sys.argv[2]
cells = design["modules"][top]["cells"]
for name, cell in sorted(cells.items()):
    if cell["type"].startswith("sg13g2_"):
        print(name, cell["type"])
