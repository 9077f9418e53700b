import sys

import klayout.db as db


def main():
    if len(sys.argv) < 3:
        sys.stderr.write("usage: layout_case.py GDS TOP [dbu UM] [NUMBER/DATATYPE X1 Y1 X2 Y2 | cell NAME DX DY] ...\n")
        return 2
    path, top_name = sys.argv[1:3]
    words = sys.argv[3:]

    layout = db.Layout()
    layout.dbu = 0.001
    if words[:1] == ["dbu"]:
        layout.dbu = float(words[1])
        words = words[2:]
    top = layout.create_cell(top_name)
    cell = top

    # Boxes go into the current cell; "cell NAME DX DY" places a new child cell and makes it current.
    position = 0
    while position < len(words):
        if words[position] == "cell":
            name, dx, dy = words[position + 1:position + 4]
            cell = layout.create_cell(name)
            shift = db.DTrans(float(dx), float(dy))
            top.insert(db.DCellInstArray(cell.cell_index(), shift))
            position += 4
            continue
        number, datatype = (int(part) for part in words[position].split("/"))
        x1, y1, x2, y2 = (float(word) for word in words[position + 1:position + 5])
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
        position += 5

    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
