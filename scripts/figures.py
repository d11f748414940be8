from pathlib import Path


def save(figure, png):
    import matplotlib.pyplot as plt

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def by_corner(parser, runs, read):
    """CORNER=PATH arguments, each file read by read, in the order given; a corner named twice fails"""
    tables = {}
    for run in runs:
        corner, _, path = run.partition("=")
        if not path or not corner:
            parser.error(f"{run}: expected CORNER=PATH")
        if corner in tables:
            raise ValueError(f"{path}: corner {corner} named twice")
        tables[corner] = read(path)
    return tables
