# kradc stage-1 core layout picture

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # show every layer of the flattened cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # keep the picture small enough to commit
    view.save_image(png, 600, 740)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
