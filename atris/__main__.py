# ATRIS command line

import argparse
import importlib
import sys

COMMANDS = {
    "tables": ("atris.tables", "characterise the kit's 5 V devices and MIM capacitor into tables/*.csv"),
    "spec": ("atris.spec", "read and check a specification file"),
    "size": ("atris.size", "search the matched devices for the least area that meets the model's constraints"),
    "predict": ("atris.model", "predict the pixel's threshold, counts, trim codes and static current at the present sizes"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atris", description="Area-driven sizing of the PDM pixel")
    commands = parser.add_subparsers(dest="command", required=True)
    argv = sys.argv[1:] if argv is None else argv

    # Import only the chosen command's module, so that one broken command leaves the others working
    for name, (module, summary) in COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=summary)
        if argv and argv[0] == name:
            importlib.import_module(module).add_arguments(sub)
    arguments = parser.parse_args(argv)
    return importlib.import_module(COMMANDS[arguments.command][0]).run(arguments)


if __name__ == "__main__":
    sys.exit(main())
