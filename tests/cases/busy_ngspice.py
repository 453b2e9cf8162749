#!/usr/bin/env python3
# Stands in for a slow ngspice that prints nothing for a while. It computes
# for BUSY_NGSPICE_SECONDS of wall time and then answers the deck as
# fake_ngspice.py does.
import os
import runpy
import time

end = time.monotonic() + float(os.environ["BUSY_NGSPICE_SECONDS"])
while time.monotonic() < end:
    sum(range(10000))

runpy.run_path(os.path.join(os.path.dirname(os.path.abspath(__file__)), "fake_ngspice.py"), run_name="__main__")
