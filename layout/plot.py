# Plot of the core layout for the documentation:
#   klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants, markers and the generators' outlines only clutter a plot this small
hidden = {"npc", "nsdm", "psdm", "hvtp", "lvtn", "rpm", "urpm", "areaid", "prBoundary", "boundary", "text", "pin", "label"}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    name = props.name.lower()
    if any(word.lower() in name for word in hidden):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
view.save_image(png, 900, 1100)
