# ==================================================================================================
# plot -- plot of the drawn core for the datasheet
# ==================================================================================================
"""Plot of the drawn core for the docs: reads build/core.gds, writes docs/core_layout.png.

    python3 layout/plot.py build/core.gds docs/core_layout.png
"""
import sys
import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# drawn layers, bottom to top: (layer, datatype) -> (name, colour, alpha)
STYLE = [((64, 18), "deep n-well", "#c8b4e0", 0.35), ((64, 20), "n-well", "#9fd49f", 0.35),
         ((65, 20), "diffusion", "#3c8c3c", 0.8), ((65, 44), "tap", "#2f6f6f", 0.8),
         ((66, 20), "poly", "#d03030", 0.8), ((86, 20), "poly resistor (rpm)", "#f0a0a0", 0.3),
         ((67, 20), "li", "#8080ff", 0.5), ((68, 20), "metal1", "#3050c0", 0.5),
         ((69, 20), "metal2", "#c080c0", 0.5), ((70, 20), "metal3 (MIM bottom)", "#c0a030", 0.45),
         ((89, 44), "capm (MIM)", "#806000", 0.35), ((71, 20), "metal4 (MIM top, RFIN, VT)", "#40a0a0", 0.35)]


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/core.gds"
    out = sys.argv[2] if len(sys.argv) > 2 else "docs/core_layout.png"
    lib = gdstk.read_gds(src)
    top = [c for c in lib.top_level() if c.name == "core"]
    if not top:
        raise SystemExit("plot: no cell core in %s" % src)
    cell = top[0]
    fig, ax = plt.subplots(figsize=(10, 5.2), dpi=110)
    handles = []
    for (ld, name, col, a) in STYLE:
        polys = cell.get_polygons(layer=ld[0], datatype=ld[1])
        for p in polys:
            ax.add_patch(Polygon(p.points, closed=True, fc=col, ec="none", alpha=a))
        if polys:
            handles.append(Polygon([[0, 0]], fc=col, alpha=a, label=name))
    for lab in cell.labels:
        ax.text(lab.origin[0], lab.origin[1], lab.text, fontsize=8, weight="bold", ha="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("Boarec core (layout/core.py): pump diodes, MIM rows, bias resistor, well clamp, varactor, VT bypass")
    ax.legend(handles=handles, fontsize=6, loc="upper right", ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
