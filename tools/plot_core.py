# Core layout picture

import argparse
import os

import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="Render the drawn core to a PNG.")
    parser.add_argument("--gds", default="build/gds/core.gds")
    parser.add_argument("--out", default="build/gds/core.png")
    parser.add_argument("--size", type=int, default=1000)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="region in um")
    args = parser.parse_args()

    # load with the kit's colours
    view = klay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    if args.box:
        import klayout.db as kdb
        view.zoom_box(kdb.DBox(*args.box))
    else:
        view.zoom_fit()

    # write the picture
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    view.save_image(args.out, args.size, args.size)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
