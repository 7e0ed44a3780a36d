import atexit
import functools
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_real(path, plotname, columns, binary=True):
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = [
        "Title: test record",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as file:
        if binary:
            file.write(("\n".join(header) + "\nBinary:\n").encode())
            file.write(values.astype("<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for point, row in enumerate(values):
                lines.append(f" {point}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
                lines.append("")
            file.write(("\n".join(lines) + "\n").encode())


# decks and their ngspice options
DECKS = (
    ("ideal_r.sp", ()),
    ("kit_r.sp", ("-D", "enable_noisy_r")),
    ("kit_r_quiet.sp", ()),
)
MADE = ("ideal_r.raw", "ideal_r_ascii.raw", "ac.raw", "ac_ascii.raw", "kit_r.raw", "kit_r_quiet.raw")


@functools.lru_cache(maxsize=None)
def cases_folder():
    """A folder with the decks of tests/cases and the raw files that ngspice makes of them, once a session."""
    folder = tempfile.mkdtemp(prefix="doupatch-cases-")
    atexit.register(shutil.rmtree, folder, True)
    for name in os.listdir(CASES):
        if name.endswith((".sp", ".cir")):
            shutil.copy(os.path.join(CASES, name), folder)

    # no start-up file may set enable_noisy_r for the quiet case
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    runs = []
    for deck, options in DECKS:
        log = open(os.path.join(folder, deck + ".log"), "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", *options, deck], cwd=folder, env=environment,
                                                 stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)))
    for deck, log, process in runs:
        code = process.wait(120)
        log.close()
        text = open(log.name).read()
        if code != 0 or re.search(r"(?im)^\s*(error|fatal)", text):
            raise RuntimeError(f"ngspice {deck} exited with {code}:\n{text[-2000:]}")
    missing = [name for name in MADE if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise RuntimeError(f"ngspice made no {', '.join(missing)} in {folder}")
    return folder


def case(name):
    return os.path.join(cases_folder(), name)
