"""A small PNG of a drawn cell (KLayout's renderer, the kit's layer colours):
python3 layout/plot_layout.py GDS PNG [--cell NAME]."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('gds')
    ap.add_argument('png')
    ap.add_argument('--cell', default='samplers')
    ap.add_argument('--size', type=int, default=640)
    args = ap.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f'plot_layout: no such file {args.gds}')
    props = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    if not os.path.isfile(props):
        sys.exit(f'plot_layout: the kit\'s layer properties are missing: {props}')
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f'plot_layout: no cell {args.cell} in {args.gds}')
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == '__main__':
    main()
