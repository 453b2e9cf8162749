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


def load(args, simulator=True):
    """The configuration, design point and variables that the options name, or None after printing the error.

    With simulator set, ngspice and the kit's models must be in place too, so
    a command that runs the point stops before its first run.
    """
    try:
        config = spec.load_config(args.config)
        chosen = design_module.load(args.chosen)
        variables = variables_module.load(args.variables, chosen)
        if simulator:
            ngspice.check_tools()
    except (spec.SpecError, design_module.DesignError, variables_module.VariableError,
            ngspice.RunnerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return None
    return config, chosen, variables
