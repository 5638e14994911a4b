# ==========================================================================
# plot_layout.py          PNG of the drawn integrator core
# ==========================================================================
# Makes doc/plots/integrator_layout.png from the GDS of layout/integrator.py:
#   python3 layout/plot_layout.py build/gds/integrator.gds doc/plots/integrator_layout.png
import sys
import gdstk
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [  # (layer, datatype), colour, opacity, name
    ((64, 20), '#c8e6c9', 0.5, 'nwell'),
    ((65, 20), '#2e7d32', 0.8, 'diffusion'),
    ((65, 44), '#558b2f', 0.8, 'tap'),
    ((66, 20), '#c62828', 0.8, 'poly'),
    ((68, 20), '#1565c0', 0.35, 'metal 1'),
    ((69, 20), '#6a1b9a', 0.35, 'metal 2'),
    ((70, 20), '#ef6c00', 0.25, 'metal 3'),
    ((89, 44), '#5d4037', 0.35, 'capm (MIM)'),
    ((71, 20), '#00838f', 0.15, 'metal 4'),
]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    fig, ax = plt.subplots(figsize=(6, 6), dpi=110)
    for (layer, dt), colour, alpha, name in LAYERS:
        polys = [p.points for p in cell.polygons if p.layer == layer and p.datatype == dt]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors='none',
                                         alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect('equal')
    ax.set_xlabel('x (um)')
    ax.set_ylabel('y (um)')
    ax.set_title('integrator core, %.0f um x %.0f um (layout/integrator.py)' % (x1 - x0, y1 - y0),
                 fontsize=9)
    ax.legend(loc='upper left', bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(png, bbox_inches='tight')


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
