# ==========================================================================
# report.py    Figures printed as name = value lines
# ==========================================================================


def format_value(value):
    if isinstance(value, (bool, int)):
        return str(int(value))
    return format(float(value), ".9g")


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {format_value(value)}")
