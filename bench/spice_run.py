"""ngspice runs of the command benches"""

import os
import re
import subprocess


class RunError(Exception):
    pass


def subcircuits(path):
    """Return the names of the subcircuits that a SPICE file defines."""
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}


def inline(text, root, supplied=frozenset()):
    """Return deck text with every project include replaced by the file's own text, $ROOT filled in.

    ngspice would expand $ROOT in an include line from the environment, but not inside the
    controller's d_cosim arguments, so the project's files are inlined instead. A file whose
    subcircuits all come with the run's cells (supplied) is left out, as signoff leaves out a
    deck's own copies of its cells, so that a drawn cell runs from its extraction.
    """
    lines = []
    for line in text.replace("$ROOT", root).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(root + "/"):
            names = subcircuits(words[1])
            if names and names <= supplied:
                lines.append(f"* {words[1][len(root) + 1:]} comes with the cells of the run")
                continue
            with open(words[1]) as handle:
                lines.append(inline(handle.read(), root, supplied))
        else:
            lines.append(line)
    return "\n".join(lines)


def extracted_net(path):
    """Return an inner net as a flat extraction names it, xcore.xphase.n as xcore.xphase_n.

    The first name is the instance in the testbench, and the names below it join with underscores.
    """
    first, *rest = path.split(".")
    return ".".join([first, "_".join(rest)]) if len(rest) > 1 else path


def flatten_probes(text, netlist):
    """Return deck text whose probes of nets inside a flat extracted cell use the extraction's names,
    where the netlist holds them, as signoff does for the probes of a deck."""
    with open(netlist) as handle:
        words = set(re.findall(r"[\w.]+", handle.read().lower()))

    def flat(match):
        path = extracted_net(match.group(0))
        return path if path.split(".", 1)[1].lower() in words else match.group(0)

    return re.sub(r"\bx\w+\.x\w+(?:\.\w+)+", flat, text)


def deck_text(template, root, header, netlist, parameters=""):
    """Return a runnable deck: the template's title, the corner, the cells and the template's body."""
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    if parameters:
        lines.append(parameters)
    body = flatten_probes(inline(body, root, subcircuits(netlist)), netlist)
    return "\n".join(lines) + "\n" + body + "\n"


FAILURE_MARKS = ["Error", "aborted", "Unable to open", "mismatched XSPICE/co-simulator"]


def check_log(path, name):
    """Raise when a run's log shows an error, an aborted analysis or a co-simulation that never loaded.

    ngspice only warns when d_cosim cannot open the controller, and the run then goes on without it.
    """
    with open(path) as handle:
        text = handle.read()
    marks = [mark for mark in FAILURE_MARKS if mark in text]
    if marks:
        raise RunError(f"the {name} run failed ({', '.join(marks)}), see {path}")


def run_decks(runs):
    """Run (folder, name, text) decks at once, one single-threaded ngspice each, raising if any fails."""
    started = []
    for folder, name, text in runs:
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = os.path.join(folder, f"{name}.log")
        print(f"running {name} in {folder}", flush=True)
        output = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        started.append((name, log, process, output))

    # Wait for each run and report its own processor time
    failures = []
    for name, log, process, output in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        output.close()
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        print(f"{name} finished with exit code {code} after {minutes:.1f} processor minutes", flush=True)
        try:
            if code != 0:
                raise RunError(f"the {name} run exited with code {code}, see {log}")
            check_log(log, name)
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))


def signoff_environment():
    """Return (root, folder, header, netlist, vdd) from the variables that signoff sets."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} must be set")
    return (os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
