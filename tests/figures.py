"""Shared by the tests: read the `name = number` lines that a post script prints."""


def parse_figures(stdout):
    """The figures of a post script's output, as a dict of floats; any other line fails."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.split()
        assert eq == "="
        out[name] = float(value)
    return out
