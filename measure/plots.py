# ------------------------------------------------------------------------------
# plots.py  common finish of the datasheet curves
# ------------------------------------------------------------------------------
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def new_figure():
    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def finish(figure, axes, title, target, legend=True):
    """Title, grid and legend, then the PNG at target."""
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print("wrote %s" % target)
