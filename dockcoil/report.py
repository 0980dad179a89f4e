# ==========================================================================
# report.py    Figures printed as name = value lines
# ==========================================================================

import sys


def format_value(value):
    if isinstance(value, (bool, int)):
        return str(int(value))
    return format(float(value), ".9g")


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {format_value(value)}")


def figures_main(prog, compute, errors):
    """A command bench's exit: its figures and 0, or the error on stderr
    and 1 when compute raises one of errors."""
    try:
        results = compute()
    except errors as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0
