#!/usr/bin/env python3
"""Layout picture of a GDS, in the kit's layer colours."""

import argparse
import io
import os
import pathlib
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.image
import matplotlib.pyplot as plt
import klayout
import klayout.lay as lay

from run_data import DPI, ROOT, fail, head_commit, save

MAX_BYTES = 300_000
ATTEMPTS = 20
PIXELS_HIGH = 780
OVERSAMPLING = 2


def load_view(gds):
    """Load the GDS into a layout view, retrying while another job rewrites it."""
    for attempt in range(1, ATTEMPTS + 1):
        if gds.is_file() and gds.stat().st_size > 0:
            view = lay.LayoutView()
            try:
                view.load_layout(str(gds), True)
                return view
            except RuntimeError as error:
                print(f"attempt {attempt}: can't read {gds} yet ({error})")
        else:
            print(f"attempt {attempt}: {gds} is missing or empty")
        time.sleep(3)
    fail(f"no readable {gds} after {ATTEMPTS} attempts")


def main():
    kit_klayout = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    parser = argparse.ArgumentParser(description="Render a GDS with the kit's layer properties.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--lyp", type=pathlib.Path, default=kit_klayout / "tech" / "sg13g2.lyp")
    parser.add_argument("--name", default="msb_array_layout", help="image name under doc/img")
    args = parser.parse_args()
    gds = args.gds.resolve()
    if not args.lyp.is_file():
        fail(f"no layer properties file {args.lyp}")

    # render every layer of the whole hierarchy
    print(f"reading {gds}")
    view = load_view(gds)
    view.load_layer_props(str(args.lyp))
    layers = sum(1 for _ in view.each_layer())
    print(f"{layers} layer entries from {args.lyp}")
    if layers == 0:
        fail(f"no layer properties read from {args.lyp}")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    cell = view.active_cellview().cell
    if cell is None:
        fail(f"{gds} has no top cell")
    box = cell.dbbox()
    if box.empty():
        fail(f"{gds} top cell {cell.name} is empty")
    view.zoom_box(box)
    height = PIXELS_HIGH
    width = round(height * box.width() / box.height())
    print(f"rendering {cell.name}, {box.width():.1f} um by {box.height():.1f} um, at {width} by {height} pixels")
    pixels = view.get_pixels_with_options(width, height, 1, OVERSAMPLING, 0.0, box)
    picture = matplotlib.image.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # picture on micrometre axes with its caption
    try:
        shown = gds.relative_to(ROOT)
    except ValueError:
        shown = gds

    # Size the axes to the rendered pixels exactly, so that the picture is not resampled.
    left, right, bottom, top = 0.75, 0.3, 0.75, 0.35
    figure = plt.figure(figsize=(width / DPI + left + right, height / DPI + bottom + top))
    size_x, size_y = figure.get_size_inches()
    axes = figure.add_axes((left / size_x, bottom / size_y, width / DPI / size_x, height / DPI / size_y))
    axes.imshow(picture, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{cell.name} layout, {box.width():.0f} µm by {box.height():.0f} µm", fontsize=10)
    caption = f"{shown}, commit {head_commit()}, rendered by KLayout {klayout.__version__} with {args.lyp.name}"
    figure.text(0.01, 0.06 / size_y, caption, fontsize=8, color="0.3")

    save(figure, args.name, "scripts/plots/msb_array_layout.py", str(shown), limit=MAX_BYTES)


if __name__ == "__main__":
    main()
