#!/usr/bin/env python3
# Stands in for an ngspice that hangs (at a prompt, on a lock). It writes its
# process id to the file "pid" of the run folder, prints a line and then
# sleeps forever.
import os
import time

with open("pid", "w") as stream:
    stream.write(f"{os.getpid()}\n")
print("ngspice stand-in: waiting", flush=True)
while True:
    time.sleep(3600)
