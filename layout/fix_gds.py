"""Add the implant layers that Magic leaves out of its poly resistors."""
import argparse

import klayout.db as db

# Magic draws pSD over each rppd and rhigh body and its heads; the kit's PCells draw EXTBlock and,
# for rhigh, nSD on the same outline.
ADDED = {"rhigh_": [(7, 0), (111, 0)], "rppd_": [(111, 0)]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.source)
    psd = layout.layer(14, 0)
    fixed = 0
    for cell in layout.each_cell():
        for prefix, layers in ADDED.items():
            if cell.name.startswith(prefix):
                for layer, datatype in layers:
                    cell.shapes(layout.layer(layer, datatype)).insert(cell.shapes(psd))
                fixed += 1
    layout.write(args.target)
    print(f"{args.target}: implants added to {fixed} resistor cells")


if __name__ == "__main__":
    main()
