# ----------------------------------------------------------------------------
# tuning.py
# Band edges and code overlap, one deck per code
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from modquad import decks, iq

# ---------------------------------------------------------------- settings
TEMPLATE = os.path.join("benches", "tuning.sp")
WORKERS  = 4
RECORD   = "tune_v{level}.txt"      # as the template's wrdata names it


class TuningError(Exception):
    """A start that left no record, or a command line that names no run."""


# ---------------------------------------------------------------- decks and runs
def code_folder(directory, code):
    return os.path.join(directory, f"code{code}")


def code_deck(root, header, netlist, netlist_text, code):
    return decks.render(os.path.join(root, TEMPLATE), header, netlist, {}, {"code": code},
                        netlist_text)


def run_decks(directory, texts, workers=WORKERS):
    """Run the deck of each code in its own folder, a fixed number at a time."""
    decks.simulate_all([(texts[code], code_folder(directory, code)) for code in texts],
                       workers)


def collect(directory):
    """Move every record up into the run folder, named as modquad.iq and the datasheet read it."""
    for code in iq.TUNING_CODES:
        for level in iq.TUNING_LEVELS:
            source = os.path.join(code_folder(directory, code), RECORD.format(level=level))
            if not os.path.isfile(source):
                raise TuningError(f"{source}: file not found")
            os.replace(source, iq.tuning_record(directory, code, level))


def run_tuning(root, directory, header, netlist):
    netlist_text = decks.read_text(netlist)
    texts = {code: code_deck(root, header, netlist, netlist_text, code)
             for code in iq.TUNING_CODES}
    run_decks(directory, texts)
    collect(directory)
    return iq.bench_tuning(directory)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m modquad.tuning",
        description="Run the tuning starts at the corner and print the band figures.")
    parser.add_argument("--dir", dest="directory", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        directory, header, netlist = decks.command_setup(arguments.directory)
        figures = run_tuning(os.getcwd(), directory, header, netlist)
    except (TuningError, decks.DeckError, iq.IQError) as exc:
        print(f"modquad.tuning: error: {exc}", file=sys.stderr)
        return 1

    decks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
