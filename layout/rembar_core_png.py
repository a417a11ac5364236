# Picture of the built rembar_core GDS: klayout -zz -r layout/rembar_core_png.py -rd gds=... -rd png=... -rd lyp=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Implants, markers and the li and contact fill only hide the devices at this scale
hidden = {(64, 16), (64, 59), (65, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44),
          (93, 44), (94, 20), (95, 20), (81, 4), (86, 20), (78, 44), (125, 44), (236, 0), (81, 14)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype in (5, 16):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 1800
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
