import argparse

from rumpa import netlist
from rumpa.errors import command


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="rumpa", description="Sizing engine of the Rumpa charge pump.")
    commands = parser.add_subparsers(dest="command", required=True)
    emit = commands.add_parser("netlist", help="write the cell schematics from the sizes")
    emit.add_argument("--sizes", default="design/sizes.toml")
    emit.add_argument("--out", default="cells")
    options = parser.parse_args(arguments)

    if options.command == "netlist":
        for path in netlist.emit(options.sizes, options.out):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
