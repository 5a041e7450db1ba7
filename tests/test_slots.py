import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slots  # noqa: E402

# A child process tries each slot file without waiting and prints the ones it could lock.
PROBE = """
import fcntl, sys
free = []
for index in range(int(sys.argv[2])):
    stream = open(f"{sys.argv[1]}/converter.{index}", "a")
    try:
        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        free.append(index)
    except BlockingIOError:
        pass
print(free)
"""


def free_slots(folder, number):
    done = subprocess.run([sys.executable, "-c", PROBE, str(folder), str(number)], capture_output=True, text=True,
                          check=True)
    return done.stdout.strip()


# Memory table

def test_total_from_the_memory_table():
    assert slots.total_gb("MemTotal:       25165824 kB\nMemFree: 1 kB\n") == pytest.approx(25.769803776)


@pytest.mark.parametrize("text", ["", "MemFree:  1000 kB\n", "MemTotal: 24 GB\n", "MemTotal: many kB\n"])
def test_missing_or_garbled_memory_table_fails(text):
    with pytest.raises(slots.SlotError):
        slots.total_gb(text)


# Slot count

@pytest.mark.parametrize("memory, expected", [(25.77, 3), (16.0, 2), (15.99, 1), (8.0, 1), (2.0, 1)])
def test_count_at_and_just_past_each_step(memory, expected):
    assert slots.count(memory) == expected


@pytest.mark.parametrize("memory, need", [(0.0, 4.0), (-1.0, 4.0), (24.0, 0.0)])
def test_count_refuses_nonsense(memory, need):
    with pytest.raises(slots.SlotError):
        slots.count(memory, need)


# Holding

def test_slots_are_shared_by_every_copy_of_the_project():
    # sign-off runs each fault in a copy elsewhere, so the folder must not follow the checkout.
    root = Path(slots.__file__).resolve().parents[1]
    assert not slots.FOLDER.is_relative_to(root)
    assert slots.FOLDER.is_absolute()


def test_two_holders_take_two_slots_and_free_them(tmp_path):
    with slots.held("converter", 2, tmp_path) as first:
        assert free_slots(tmp_path, 2) == "[1]"
        with slots.held("converter", 2, tmp_path) as second:
            assert {first, second} == {0, 1}
            assert free_slots(tmp_path, 2) == "[]"
        assert free_slots(tmp_path, 2) == "[1]"
    assert free_slots(tmp_path, 2) == "[0, 1]"


def test_slot_is_freed_when_the_body_fails(tmp_path):
    with pytest.raises(RuntimeError):
        with slots.held("converter", 1, tmp_path):
            raise RuntimeError("run failed")
    assert free_slots(tmp_path, 1) == "[0]"
