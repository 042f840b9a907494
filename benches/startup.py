import os
import re
import subprocess
import sys

import measure
import post

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
DECKS = list(dict.fromkeys(table.replace(".txt", ".sp") for table, *_ in post.STARTUP_CASES.values()))
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; the startup bench runs under signoff")
    return value


def write_deck(deck, folder, header, netlist):
    with open(os.path.join(BENCHES, deck)) as handle:
        title, *body = handle.read().splitlines()
    includes = [f".include {header}", f".include {netlist}",
                f".include {os.path.join(ROOT, 'ip', 'sloop_front.sp')}"]
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write("\n".join([title, *includes, *body]) + "\n")


# RUN THE CASES
# The decks run side by side on one thread each, so the bench lasts about as long as its longest
# deck. signoff counts it as one core while it takes three for that time.
def run_cases(folder, header, netlist):
    running = {}
    for deck in DECKS:
        write_deck(deck, folder, header, netlist)
        log = open(os.path.join(folder, deck.replace(".sp", ".log")), "w")
        running[deck] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    failed = []
    for deck, (process, log) in running.items():
        code = process.wait()
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        found = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if code != 0 or found:
            failed.append(f"{deck}: ngspice failed ({code}): "
                          f"{found[0] if found else 'see ' + os.path.basename(log.name)}")
    if failed:
        raise measure.MeasureError("; ".join(failed))


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    run_cases(folder, header, netlist)
    for name, value in post.startup(folder).items():
        measure.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
