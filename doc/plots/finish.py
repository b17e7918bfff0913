"""Common last steps of the plot scripts."""


def finish(fig, axes, title, out):
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
