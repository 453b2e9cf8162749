#!/usr/bin/env python3
# Stands in for "ngspice -b DECK" in the tests of kotka_sizer/sweeps.py. It
# answers every "let" of the deck with a plausible figure, and
# FAKE_SWEEP_MODE picks a fault. Each call is counted in FAKE_SWEEP_CALLS.
import os
import re
import sys

deck = open(sys.argv[sys.argv.index("-b") + 1]).read()
mode = os.environ.get("FAKE_SWEEP_MODE", "clean")
calls = os.environ.get("FAKE_SWEEP_CALLS")
if calls:
    with open(calls, "a") as stream:
        stream.write("call\n")

# MODES: clean, missing (no r1_gm), garbled (r1_gm unreadable), error (an
# error line), unanswered (nothing for request 1), short_table and
# garbled_table (a gm/ID table with a row too few or a word in it)
print("@@kotka begin 0 const", flush=True)
if mode == "error":
    print("Error: no such vector n.xr1.nsg13_lv_nmos")
for name, quantity in re.findall(r"^let (r\d+_(\w+)) =", deck, re.M):
    if (mode == "missing" and name == "r1_gm") or (mode == "unanswered" and name.startswith("r1_")):
        continue
    if mode == "garbled" and name == "r1_gm":
        print(f"{name} = 1.2.3")
        continue
    print(f"{name} = {1.0 if quantity == 'sdint' else 1e-6:.10e}")

table = re.search(r"^wrdata (\S+) (.*)$", deck, re.M)
if table:
    vectors = table.group(2).split()
    points = 121
    rows = [" ".join(f"{0.01 * row:.10e}" for _ in range(len(vectors) + 1)) for row in range(points)]
    if mode == "short_table":
        rows = rows[:-1]
    if mode == "garbled_table":
        rows[5] = rows[5].replace(" ", " word ", 1)
    with open(table.group(1), "w") as stream:
        stream.write(" ".join(["v-sweep", *vectors]) + "\n" + "\n".join(rows) + "\n")
    print(f"points = {points}")
print("@@kotka end 0 op1", flush=True)
