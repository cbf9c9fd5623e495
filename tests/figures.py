# ----------------------------------------------------------------------------------------------
# figures.py: run a post script and read its figures
# ----------------------------------------------------------------------------------------------
import subprocess
import sys


def parse_figures(stdout):
    """The figures of a post script's output, as a dict of floats; any other line fails."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.split()
        assert eq == "="
        out[name] = float(value)
    return out


def run_script(script, args, env=None):
    """Run a post script with arguments; the completed process."""
    return subprocess.run([sys.executable, str(script)] + list(args),
                          capture_output=True, text=True, env=env)


def script_figures(script, args):
    """The figures of a run that must succeed."""
    p = run_script(script, args)
    assert p.returncode == 0, p.stderr
    return parse_figures(p.stdout)


def script_fails(script, args, env=None):
    """A run that must fail: non-zero status, nothing on stdout, one line on stderr."""
    p = run_script(script, args, env)
    assert p.returncode != 0
    assert p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1, p.stderr
    return p.stderr
