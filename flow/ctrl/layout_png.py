import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from layout_png import render  # noqa: E402

WIDTH = 600  # pixels


def main(gds, png):
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox().enlarged(0.5, 0.5)
    # the routed block's boundary and text layers clutter it too
    render(gds, lyp, box, WIDTH, hidden_layers=(81, 235, 236)).write_png(png)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
