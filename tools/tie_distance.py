"""Distance from every npn13G2 of a drawn block to its nearest contacted substrate tie.

The ties are the contacts drawn in the top cell itself; the devices' and resistors' own contacts lie in
their subcells. Prints each device row and the largest distance, from the device's p+ ring (its
outline) and from its emitter."""

import argparse

import klayout.db as db

CONTACT = (6, 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    contacts = [shape.dbbox() for shape in top.shapes(layout.layer(*CONTACT)).each()]
    if not contacts:
        raise SystemExit(f"{args.gds}: no contacts in the top cell")

    rows = {}
    for instance in top.each_inst():
        if not instance.cell.name.startswith("npn13G2"):
            continue
        outline = instance.dbbox()
        emitter = instance.dcplx_trans.disp
        from_outline = min(gap(outline, contact) for contact in contacts)
        from_emitter = min(gap(db.DBox(emitter, emitter), contact) for contact in contacts)
        rows.setdefault(round(emitter.y, 2), []).append((from_outline, from_emitter))

    worst = (0.0, 0.0)
    for y in sorted(rows, reverse=True):
        outline = max(distance for distance, _ in rows[y])
        emitter = max(distance for _, distance in rows[y])
        worst = (max(worst[0], outline), max(worst[1], emitter))
        print(f"row at y = {y:8.2f} um: {len(rows[y]):2d} devices, largest {outline:5.2f} um from the outline, "
              f"{emitter:5.2f} um from the emitter")
    print(f"largest: {worst[0]:.2f} um from an outline, {worst[1]:.2f} um from an emitter")


def gap(a, b):
    dx = max(0.0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0.0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return (dx * dx + dy * dy) ** 0.5


if __name__ == "__main__":
    main()
