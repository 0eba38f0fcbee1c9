import argparse
from pathlib import Path

from rumpa import gmid
from rumpa.errors import RumpaError, command
from rumpa.gmid.lookup import read

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.gmid.plot",
                                     description="Plot gm/ID against ID/W for each device at the three corners.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="doc/tables")
    parser.add_argument("--vds", type=float, default=0.9)
    options = parser.parse_args(arguments)
    try:
        import matplotlib
    except ImportError:
        raise RumpaError("the plots need matplotlib: .venv/bin/pip install matplotlib") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in gmid.DEVICES:
        figure, axes = pyplot.subplots(figsize=(6, 4.2))
        for corner, colour in COLOURS.items():
            table = read(Path(options.tables) / f"{device}_{corner}.csv")
            for length, style in ((0.35, "-"), (1.0, "--"), (4.0, ":")):
                part = table[(table.l == length) & (table.vsb == 0) & (table.vds == options.vds) & (table.vgs > 0)]
                axes.semilogx(part.id_w, part.gm_id, style, color=colour, label=f"{corner}, L {length:g} um")
        axes.set_xlim(1e-14, 1e-3)
        axes.set_xlabel("ID/W (A/um)")
        axes.set_ylabel("gm/ID (1/V)")
        axes.set_title(f"{device}, VDS {options.vds:g} V, VSB 0")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, ncol=3)
        figure.tight_layout()
        figure.savefig(out / f"{device}.png", dpi=110, metadata={"Software": None})
        pyplot.close(figure)
        print(f"wrote {out / f'{device}.png'}")


if __name__ == "__main__":
    main()
