"""Stands in for ngspice -b in the tests: acts on the deck's '* say', '* wait' and '* exit' lines."""

import sys
import time
from pathlib import Path

for line in Path(sys.argv[1]).read_text().split("\n"):
    word, _, rest = line.removeprefix("* ").partition(" ")
    if word == "say":
        print(rest, flush=True)
    elif word == "wait":
        time.sleep(float(rest))
    elif word == "exit":
        sys.exit(int(rest))
