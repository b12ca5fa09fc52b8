import argparse
import importlib
import importlib.util
import sys

from . import MatchsliceError

# steps that other modules provide, each with main(args) taking its own arguments
STEPS = {
    "retarget": "matchslice.retarget",
    "characterize": "matchslice.characterize.library",
    "verilog": "matchslice.verilog",
    "tools": "matchslice.tools",
}


def _dispatch(step: str, rest: list[str]) -> int:
    module_name = STEPS[step]
    if importlib.util.find_spec(module_name) is None:
        raise MatchsliceError(f"{module_name}: step {step} is not written yet")
    module = importlib.import_module(module_name)
    if not hasattr(module, "main"):
        raise MatchsliceError(f"{module_name}: step {step} has no main(args)")
    return module.main(rest) or 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m matchslice")
    steps = parser.add_subparsers(dest="step", required=True)

    source = steps.add_parser("source", help="build flexcell sources into build/source")
    source.add_argument("names", nargs="*", metavar="NAME", help="cells to build (default: all)")
    source.add_argument("--folder", action="append", help="folder of the cells' sources, repeated for each (default: cells)")

    for step in STEPS:
        steps.add_parser(step, help=f"run {STEPS[step]}", add_help=False)

    # the other steps parse their own arguments, options included
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv and argv[0] in STEPS:
            return _dispatch(argv[0], argv[1:])
        args = parser.parse_args(argv)
        from .source import main as source_main
        return source_main(args)
    except MatchsliceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
