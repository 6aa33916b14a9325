import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ['antalon_sw', 'antalon_isrc', 'antalon_ota']
SPACE = 20.0


def main():
    source = pathlib.Path(sys.argv[1])
    target = pathlib.Path(sys.argv[2])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('core')
    x = 0.0
    for name in CELLS:
        path = source / f'{name}.gds'
        if not path.exists():
            continue
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    properties = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                              'sky130A/libs.tech/klayout/tech/sky130A.lyp')
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), 1400, 600, 0, 0, 0, db.DBox(), True)


if __name__ == '__main__':
    main()
