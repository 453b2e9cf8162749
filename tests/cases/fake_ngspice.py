#!/usr/bin/env python3
# Stands in for "ngspice -b DECK" in the batch runner's tests. Each candidate's
# "alterparam behave=N" picks what it prints, and every call is counted in the
# file "calls" of the run folder.
import os
import re
import signal
import sys

deck = open(sys.argv[sys.argv.index("-b") + 1]).read()
with open("calls", "a") as calls:
    calls.write("call\n")

if "LOAD FAILS" in deck:
    print("Error: circuit not parsed.")
    sys.exit(0)

last = None
for block in re.findall(r"echo @@kotka begin (\d+) \$curplot\n(.*?)echo @@kotka end \1 \$curplot", deck, re.S):
    number, body = block
    params = dict(re.findall(r"alterparam (\w+)=(\S+)", body))
    behave = int(float(params["behave"]))
    size = float(params["size"])
    print(f"@@kotka begin {number} {'tran1' if behave == 5 else 'const'}", flush=True)

    # BEHAVIOURS: 0 clean, 1 garbled figure, 2 error text with the last
    # candidate's figure printed again, 3 crash, 4 no new plot, 5 old plot
    # still current at the start
    if behave == 0:
        print(f"size_v = {size:.10e}")
    elif behave == 1:
        print("size_v = 1.2.3")
    elif behave == 2:
        print("Error: measure  size_v  find(AT) : out of interval")
        print(f"size_v = {last:.10e}")
    elif behave == 3:
        sys.stdout.flush()
        os.kill(os.getpid(), signal.SIGSEGV)
    elif behave in (4, 5):
        print(f"size_v = {size:.10e}")
    print(f"@@kotka end {number} {'const' if behave == 4 else 'tran1'}", flush=True)
    last = size
