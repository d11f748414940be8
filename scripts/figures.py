from pathlib import Path


def save(figure, png):
    import matplotlib.pyplot as plt

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def by_corner(parser, runs, read):
    """CORNER=PATH arguments, each file read by read, in the order given"""
    tables = {}
    for run in runs:
        corner, _, path = run.partition("=")
        if not path:
            parser.error(f"{run}: expected CORNER=PATH")
        tables[corner] = read(path)
    return tables
