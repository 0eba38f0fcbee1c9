import argparse

from rumpa.errors import command
from rumpa.layout import cells


@command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.layout", description="Draw the cells as GDS.")
    parser.add_argument("--sizes", default="design/sizes.toml", help="device sizes (default: %(default)s)")
    parser.add_argument("--out", default="build/gds", help="folder for NAME.gds (default: %(default)s)")
    args = parser.parse_args(argv)
    for path in cells.build(args.sizes, args.out):
        print(path)


if __name__ == "__main__":
    main()
