import sys

import klayout.lay as lay

COLOURS = {
    (64, 20): 0xd8d8ff, (65, 20): 0x00a000, (65, 44): 0x70b070, (66, 20): 0xd00000,
    (68, 20): 0x3050ff, (69, 20): 0xd040d0, (70, 20): 0x00b0b0, (71, 20): 0xc08000,
    (89, 44): 0x805020,
}


def main(gds, png, width=320):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        colour = COLOURS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 2
        view.set_layer_properties(it, props)
        it.next()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
