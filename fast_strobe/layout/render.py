"""PNG of a GDS via `klayout -zz` with the kit's layer properties (sky130A.lyp)."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import pdk

_SCRIPT = r'''
import pya
lv = pya.LayoutView()
lv.load_layout($gds, 0)
lv.load_layer_props($lyp)
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.max_hier()
lv.zoom_fit()
$box
lv.save_image($png, $w, $h)
'''


def png(gds: Path, out: Path, width: int = 900, height: int = 2400, box: tuple | None = None) -> Path:
    """Render the top cell of `gds` to `out` (PNG). `box` (x1, y1, x2, y2 um) zooms to a window."""
    gds, out = Path(gds).resolve(), Path(out).resolve()
    lyp = pdk.pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    out.parent.mkdir(parents=True, exist_ok=True)
    script = (_SCRIPT.replace("$gds", repr(str(gds))).replace("$lyp", repr(str(lyp)))
              .replace("$png", repr(str(out))).replace("$w", str(width)).replace("$h", str(height))
              .replace("$box", f"lv.zoom_box(pya.DBox({box[0]}, {box[1]}, {box[2]}, {box[3]}))" if box else ""))
    sf = out.with_suffix(".render.py")
    sf.write_text(script)
    p = subprocess.run(["klayout", "-zz", "-r", str(sf)], capture_output=True, text=True, timeout=300)
    sf.unlink()
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"klayout render failed: {p.stdout}{p.stderr}")
    return out
