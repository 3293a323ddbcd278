import klayout.db as db

from kutsizer.kit import build_dir
from kutsizer.layout.primitives import Canvas
from kutsizer.sizing import read_sizes


def run(kit, registry):
    sizes = read_sizes(kit)
    canvas = Canvas(kit)
    drawn = {}
    for name, block in registry.items():
        drawn[name] = block.draw(canvas, block.cell(sizes), sizes, drawn)
    folder = build_dir(kit, "gds")
    for name, (cell, _) in drawn.items():
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        canvas.layout.write(str(folder / f"{name}.gds"), options)
    print(f"layout: wrote {folder}/" + " and ".join(f"{name}.gds" for name in drawn))
