import sys

from matchslice import MatchsliceError


def command(check_files, module, inputs, argv=None) -> int:
    """Exit status of a check run from the command line. Report lines go to stdout,
    failures and errors to stderr, and either gives 1."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != len(inputs):
        usage = " ".join(["python -m", module, *inputs])
        print(f"usage: {usage}", file=sys.stderr)
        return 1
    try:
        report, failures = check_files(*arguments)
    except MatchsliceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failures:
        for failure in failures:
            print(f"fail: {failure}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    return 0
