import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                                'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')


def main(gds, png, width=480):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    # the picture takes the drawn core's own proportions, with a small margin
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        raise SystemExit('usage: plot.py LAYOUT.gds OUT.png')
    main(sys.argv[1], sys.argv[2])
