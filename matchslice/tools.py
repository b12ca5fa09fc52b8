import argparse
import shutil

from . import MatchsliceError

FLOW = ("magic", "netgen", "ngspice", "signoff")


def require(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise MatchsliceError(f"{', '.join(missing)} not found on PATH")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="matchslice tools")
    parser.add_argument("names", nargs="*", default=list(FLOW))
    args = parser.parse_args(argv)
    require(*args.names)
    print(f"tools: {' '.join(args.names)} found")
