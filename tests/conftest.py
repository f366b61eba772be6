import re

import pytest

from alnis import measure, plots

LINE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+)$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def run_measure(capsys):
    """Run alnis.measure main() and return its exit code, parsed figures, stdout and stderr."""

    def run(*argv):
        code = measure.main([str(argument) for argument in argv])
        captured = capsys.readouterr()
        figures = parse_figures(captured.out) if code == 0 else None
        return code, figures, captured.out, captured.err

    return run


@pytest.fixture
def run_plots(capsys):
    """Run alnis.plots main() and return its exit code, parsed figures, stdout and stderr."""

    def run(*argv):
        code = plots.main([str(argument) for argument in argv])
        captured = capsys.readouterr()
        figures = parse_figures(captured.out) if code == 0 else None
        return code, figures, captured.out, captured.err

    return run
