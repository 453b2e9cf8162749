import sys

from kotka_sizer import design as design_module
from kotka_sizer import ngspice, spec
from kotka_sizer import variables as variables_module


def arguments(parser, out, out_help):
    """The options of a command that runs a design point: its files, its output folder and the runs at once."""
    parser.add_argument("--config", default=str(spec.CONFIG), help="sign-off configuration (TOML)")
    parser.add_argument("--chosen", default=str(design_module.CHOSEN), help="design point (TOML)")
    parser.add_argument("--variables", default=str(variables_module.VARIABLES), help="bounded variables (TOML)")
    parser.add_argument("--out", default=str(out), help=out_help)
    parser.add_argument("--jobs", type=int, default=None, help="runs side by side (default: the usable cores)")


def load(args):
    """The configuration, design point and variables that the options name, or None after printing the error.

    ngspice and the kit's models must be in place too, so a command that runs
    the point stops before its first run.
    """
    try:
        config = spec.load_config(args.config)
        chosen = design_module.load(args.chosen)
        variables = variables_module.load(args.variables, chosen)
        ngspice.check_tools()
    except (spec.SpecError, design_module.DesignError, variables_module.VariableError,
            ngspice.RunnerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return None
    return config, chosen, variables


def parse_at_corners(parser, argv, out, out_help):
    """(args, config, design, variables, corners) of a command that runs a design point at the corners that
    --corner names (every corner without it), or None after printing the error."""
    arguments(parser, out, out_help)
    parser.add_argument("--corner", action="append", default=None, help="run only this corner (repeat for more)")
    args = parser.parse_args(argv)
    loaded = load(args)
    if loaded is None:
        return None
    config = loaded[0]
    found = config.spec.corners
    if args.corner:
        unknown = sorted(set(args.corner) - {corner.name for corner in found})
        if unknown:
            print(f"error: no corner named {', '.join(unknown)}", file=sys.stderr)
            return None
        found = [corner for corner in found if corner.name in args.corner]
    return (args, *loaded, found)
