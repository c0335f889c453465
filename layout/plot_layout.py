# plot_layout.py: a PNG of the drawn ft_dco with the kit's layer colours (KLayout LayoutView, batch).
# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/ft_dco.gds -rd png=doc/layout_dco.png
import os
import pya

SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    layers.next()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image(png, 900, 1300)
