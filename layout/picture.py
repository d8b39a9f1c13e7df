"""The common end of every layout picture in doc/: axes in um, a legend of swatches, the file."""


def finish(figure, axes, path, swatches, names, columns, below, alpha=1.0):
    import matplotlib.pyplot as plt

    axes.set_aspect("equal")
    axes.set_xlabel("um")
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha) for colour in swatches]
    axes.legend(handles, names, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, below),
                ncol=columns, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
