"""Pictures of the drawn blocks for the datasheet, from their GDS in build/layout."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def tree():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"


def picture(gds, png):
    if not gds.is_file():
        raise SystemExit(f"layout_plots: {gds} is missing (make layout)")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"layout_plots: the kit's layer properties {LAYER_PROPERTIES} are missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    raw = png.with_suffix(".raw.png")
    view.save_image(str(raw), WIDTH, height)

    # caption: what was drawn, and from which build
    caption = f"{gds.stem}, {box.width():.1f} x {box.height():.1f} um, drawn by layout/{gds.stem}.py: {gds} (tree {tree()})"
    image = plt.imread(str(raw))
    figure = plt.figure(figsize=(WIDTH / 100, height / 100 + 0.4), dpi=100)
    axes = figure.add_axes([0, 0.4 / (height / 100 + 0.4), 1, 1 - 0.4 / (height / 100 + 0.4)])
    axes.imshow(image)
    axes.axis("off")
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.savefig(str(png), dpi=100)
    plt.close(figure)
    raw.unlink()
    print(f"{png}: {caption}")


def main(argv):
    source = Path(argv[1] if len(argv) > 1 else "build/layout")
    target = Path(argv[2] if len(argv) > 2 else "doc/plots")
    target.mkdir(parents=True, exist_ok=True)
    for block in ("bridge", "limiter"):
        picture(source / f"{block}.gds", target / f"layout_{block}.png")


if __name__ == "__main__":
    main(sys.argv)
