"""Renders a layout view: doc/trim_sar_layout.png from the routed GDS of a flow run, or any GDS given."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "trim_sar_layout.png"
PIXELS = 700


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    source = options.add_mutually_exclusive_group(required=True)
    source.add_argument("work", type=Path, nargs="?", help="work folder of flow/run_flow.sh")
    source.add_argument("--gds", type=Path, help="a GDS file, in place of a flow run's")
    options.add_argument("--output", type=Path, default=OUTPUT)
    args = options.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        sys.exit("error: FLOW_HOME is not set")
    gds = args.gds or args.work / "results" / "6_final.gds"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    for path in (gds, layers):
        if not path.is_file():
            sys.exit(f"error: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    die = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0)
    view.save_image_with_options(str(args.output), PIXELS, PIXELS, 0, 0, 0, die, False)
    print(f"{args.output}: {args.output.stat().st_size} bytes from {gds}")


if __name__ == "__main__":
    main()
