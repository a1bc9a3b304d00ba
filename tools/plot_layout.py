#!/usr/bin/env python3
"""Plot of a drawn cell"""

import argparse
import hashlib
import os
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE_LIMIT = 150_000


def source_commit(script):
    """Commit of the layout script, marked when the script differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", script],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return commit + (f" with {script} changed" if changed.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="cap_array", help="drawn cell (default cap_array)")
    parser.add_argument("--pixels", type=int, default=900, help="height of the image")
    args = parser.parse_args()
    args.gds = f"build/layout/{args.cell}.gds"
    args.out = f"doc/{args.cell}_layout.png"

    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("the klayout module is missing; run this with $PYTHON_EXE")
    gds = ROOT / args.gds
    if not gds.is_file():
        sys.exit(f"{args.gds} is missing; run make layout")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    # Report the build being plotted
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()[:12]
    written = datetime.fromtimestamp(gds.stat().st_mtime, timezone.utc)
    print(f"plotting {args.gds} (sha256 {digest}, written {written:%Y-%m-%d %H:%M} UTC, "
          f"layout script at {source_commit(f'layout/{args.cell}.tcl')})")

    # Draw every layer of the top cell
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(pdk) / LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = round(args.pixels * box.width() / box.height())
    out = ROOT / args.out
    view.save_image(str(out), width, args.pixels)

    # Check the size
    size = out.stat().st_size
    print(f"wrote {args.out}, {width} x {args.pixels} pixels, {size} bytes, "
          f"{box.width():.1f} um x {box.height():.1f} um")
    if size > SIZE_LIMIT:
        sys.exit(f"{args.out} is {size} bytes, over the {SIZE_LIMIT} byte limit; plot fewer pixels")


if __name__ == "__main__":
    main()
