import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ['antalon_sw', 'antalon_isrc', 'antalon_ota']
SPACE = 15.0

# LAYER COLOURS
# drawn bottom to top; wells as outlines, the rest filled
STYLE = [((64, 20), 0x9a9a9a, False),    # nwell
         ((65, 20), 0x2e9e3e, True),     # diff
         ((65, 44), 0x7acb86, True),     # tap
         ((66, 20), 0xd0342c, True),     # poly
         ((67, 20), 0x8a5cc0, True),     # li
         ((68, 20), 0x2f6fd6, True),     # met1
         ((69, 20), 0xd64fb4, True),     # met2
         ((70, 20), 0x25b5c9, True),     # met3
         ((71, 20), 0xe89a1c, True),     # met4
         ((89, 44), 0x6b4b1a, True)]     # capm


def main():
    source = pathlib.Path(sys.argv[1])
    target = pathlib.Path(sys.argv[2])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('core')
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(str(source / f'{name}.gds'))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, filled in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f'{number}/{datatype}@1'
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        node.transparent = filled
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), 1600, 560, 0, 0, 0, db.DBox(), False)


if __name__ == '__main__':
    main()
