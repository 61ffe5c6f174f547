import shutil
from pathlib import Path

import numpy as np


# Damage to a saved .npz record

def rewritten(change):
    def damage(path):
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        change(arrays)
        with path.open("wb") as handle:
            np.savez(handle, **arrays)
    return damage


def cut(kept):
    def damage(path):
        data = path.read_bytes()
        path.write_bytes(data[:kept(len(data))])
    return damage


def flipped(path):
    # The middle of the archive lies in the current array, so the CRC check of its member fails.
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x55
    path.write_bytes(bytes(data))


def single_array(path):
    with path.open("wb") as handle:
        np.save(handle, np.zeros(3))


def assign(name, make):
    def change(arrays):
        arrays[name] = make(arrays)
    return change


def remove(name):
    def change(arrays):
        del arrays[name]
    return change


def at(name, index, value):
    def make(arrays):
        changed = arrays[name].copy()
        changed[index] = value
        return changed
    return assign(name, make)


# An ngspice that damages its own output

STAND_IN = """#!/bin/sh
# The real ngspice, then one damage to its output
"{program}" "$@"
status=$?
if [ "$1" = "-b" ] && [ -f out.txt ] && grep -q -F '{title}' deck.sp; then sed -i -E '{script}' out.txt; fi
exit $status
"""


def damaging_ngspice(folder: Path, script: str, title: str = "") -> Path:
    """A folder to put first on PATH: its ngspice runs the real one, then applies the sed script to out.txt of
    every deck whose text holds the title."""
    program = shutil.which("ngspice")
    assert program is not None, "ngspice not on PATH"
    folder.mkdir()
    (folder / "ngspice").write_text(STAND_IN.format(program=program, script=script, title=title))
    (folder / "ngspice").chmod(0o755)
    return folder
