"""Command line of a block's post scripts, which print a bench run's figures for signoff."""

import argparse
import math
import os
import sys


def run(program, benches, errors, arguments=None, environment=None):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("bench", choices=sorted(benches))
    options = parser.parse_args(arguments)
    environment = dict(os.environ if environment is None else environment)
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise errors[0]("SIGNOFF_DIR is not set")
        figures = benches[options.bench](folder, environment)
    except errors as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post {options.bench}: {name} is {value}, not a number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
