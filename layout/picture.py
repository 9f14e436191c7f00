import os

import pya

SOURCE = "build/layout/pamlad_core.gds"
PICTURE = "doc/core_layout.png"

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the layers worth seeing at this scale, bottom up
shown = {(1, 0): "#80a080", (5, 0): "#d04040", (128, 0): "#c080c0", (8, 0): "#4060c0",
         (10, 0): "#40a0c0", (30, 0): "#c0a040", (50, 0): "#60c060", (126, 0): "#a06040", (134, 0): "#808080"}
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in shown:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = int(shown[(info.layer, info.datatype)][1:], 16)
    node.dither_pattern = 1 if info.layer in (126, 134) else 0
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image(PICTURE, 900, 960)
