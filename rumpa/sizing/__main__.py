import argparse
import tempfile

from rumpa.errors import command
from rumpa.sizes import write_sizes
from rumpa.sizing import Sizer
from rumpa.sizing.inputs import design_options, read_spec, read_targets


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.sizing", description="Size the active-diode cell.")
    design_options(parser)
    parser.add_argument("--out", default="design/sizes.toml")
    options = parser.parse_args(arguments)

    spec = read_spec(options.spec)
    targets = read_targets(options.targets)
    with tempfile.TemporaryDirectory() as work:
        sizer = Sizer(spec, targets, options.tables, work)
        sizes = sizer.size()
    write_sizes(options.out, sizes, sizer.report, [options.spec, options.targets, options.tables])
    print(f"wrote {options.out}: {sizer.report['stages']} stages, switches of {sizer.report['switch_resistance']} ohm, "
          f"worst corners {sizer.report['worst_corner']}")


if __name__ == "__main__":
    main()
