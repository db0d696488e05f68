"""The drawn flash array, whole and one slice magnified four times: doc/flash_layout.png.

    $PYTHON_EXE doc/plot_layout.py [build/gds/flash.gds] [doc/flash_layout.png]
"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/flash.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/flash_layout.png'
layout = db.Layout()
layout.read(gds)
array, one = layout.cell('flash'), layout.cell('comp_slice')
figure = layout.create_cell('figure')
figure.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
box, mag = array.dbbox(), 4.0
below = db.DCplxTrans(mag, 0, False, box.center().x - mag * one.dbbox().width() / 2,
                      box.bottom - 20 - mag * one.dbbox().top)
figure.insert(db.DCellInstArray(one.cell_index(), below))
with tempfile.TemporaryDirectory() as folder:
    layout.write(f'{folder}/figure.gds')
    view = lay.LayoutView()
    view.load_layout(f'{folder}/figure.gds', True)
    view.select_cell(view.cellview(0).layout().cell('figure').cell_index(), 0)
    view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    for key, value in (('background-color', '#ffffff'), ('grid-visible', 'false'),
                       ('text-visible', 'false')):
        view.set_config(key, value)
    view.zoom_fit()
    whole = figure.dbbox()
    view.save_image(png, 1600, int(1600 * whole.height() / whole.width() * 1.05))
