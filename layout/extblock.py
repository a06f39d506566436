"""Add EXTBlock (111/0) over each rppd of a Magic-written GDS, as the kit's PCell draws it.

Magic writes rppd as GatPoly, pSD, SalBlock and the PolyRes marker but no EXTBlock; the kit's
decks look for it. EXTBlock here is each pSD shape that covers a PolyRes (128/0) body, in the
cell that holds it. Usage: python3 extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)


def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    psd, res, ext = (ly.layer(*l) for l in (PSD, POLYRES, EXTBLOCK))
    added = 0
    for cell in ly.each_cell():
        body = db.Region(cell.shapes(res))
        if body.is_empty():
            continue
        cover = db.Region(cell.shapes(psd)).merged().interacting(body)
        cell.shapes(ext).insert(cover)
        added += cover.count()
    if added == 0:
        sys.exit("extblock.py: no rppd found in " + src)
    ly.write(dst)
    print(f"extblock.py: EXTBlock over {added} rppd in {dst}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
