import fcntl
import os
import re
import time
from contextlib import contextmanager
from pathlib import Path


# MEMORY
# A converter deck holds about 5,000 kit devices of the combined models, and one ngspice run of it
# peaks at 3.4 GB, nearly all of it the parse (/usr/bin/time on the two-frame check run at tt).
# On an eight-core machine sign-off started the spec stage's six converter runs at once, 20 GB
# between them. Converter runs take a slot each, and the slots leave half the memory to the
# benches that sign-off runs beside them. sign-off runs each fault in its own copy of the project,
# so the slots live in one folder for the whole machine, not in a checkout's build folder.
FOLDER = Path("/tmp") / f"dinramp-slots-{os.getuid()}"
CONVERTER_GB = 4.0
SHARE = 0.5


class SlotError(Exception):
    pass


def total_gb(meminfo):
    """MemTotal in GB from the text of /proc/meminfo."""
    found = re.search(r"^MemTotal:\s+(\d+)\s+kB\s*$", meminfo, re.M)
    if not found:
        raise SlotError("no MemTotal line in the memory table")
    return int(found.group(1)) * 1024 / 1e9


def count(memory_gb, need_gb=CONVERTER_GB, share=SHARE):
    """How many runs of need_gb fit in share of the memory; at least one."""
    if memory_gb <= 0 or need_gb <= 0:
        raise SlotError(f"memory {memory_gb} GB and need {need_gb} GB must both be positive")
    return max(1, int(memory_gb * share // need_gb))


@contextmanager
def held(name, slots, folder=FOLDER, poll=1.0):
    """Hold one of the slots named name.0 to name.(slots-1), waiting until one is free. A slot is
    an exclusive lock on a file, so it is freed when its process ends, however it ends."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slots):
            stream = open(folder / f"{name}.{index}", "w")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(stream, fcntl.LOCK_UN)
                stream.close()
            return
        time.sleep(poll)


def converter_slot():
    """A slot for one converter run on this machine."""
    return held("converter", count(total_gb(Path("/proc/meminfo").read_text())))
