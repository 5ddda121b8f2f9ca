"""Picture of the drawn delay line for the datasheet: build/gds/dcdl.gds -> doc/dcdl_layout.png.

KLayout's layout view in batch mode, with the kit's layer colours; the PCell and via
layers that add only clutter at this scale are hidden. Run with $PYTHON_EXE."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
HIDE = {'Cont', 'Via1', 'Via2', 'Via3', 'Via4', 'TopVia1', 'Vmim', 'TEXT', 'HeatTrans',
        'Substrate', 'pSD', 'nBuLay'}


def main(gds=os.path.join(ROOT, 'build', 'gds', 'dcdl.gds'),
         png=os.path.join(ROOT, 'doc', 'dcdl_layout.png')):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ['PDK_ROOT'],
                                       'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        if p.name.split('.')[0] in HIDE or not p.name.endswith('drawing'):
            p.visible = False
            view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    view.save_image_with_options(png, 1100, 520, 0, 2, 0, box, False)
    return png


if __name__ == '__main__':
    print(main(*sys.argv[1:]))
