# Run from the project root after `make layout`: $PYTHON_EXE doc/delay_array_layout.py
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour
    (64, 20, 0x8080ff),  # nwell
    (65, 20, 0x40c040),  # diffusion
    (66, 20, 0xd04040),  # poly
    (67, 20, 0xa0a0a0),  # li1
    (68, 20, 0x4060ff),  # metal1
    (69, 20, 0xff60c0),  # metal2
    (70, 20, 0x20c0c0),  # metal3
    (71, 20, 0xc08020),  # metal4
    (89, 44, 0x808000),  # capm
]

view = lay.LayoutView()
view.load_layout("build/layout/delay_array.gds")
view.clear_layers()
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image("doc/delay_array_layout.png", 1400, 420)
