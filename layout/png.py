import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by klayout -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))  # noqa: F821
