from pathlib import Path
from typing import Callable, Sequence

from caswing.plan import Corner, Device
from caswing.selection import Selection


def corner_record(path: Path, corner: Corner, selection: Selection, slices: Sequence[tuple[Corner, Device]],
                  entries: Sequence[dict], kept_devices: Callable[[Path], dict]) -> dict:
    """One corner's record of a stage that writes an entry a device: the selection's new entries, and the
    entries of the devices left out of the selection from the corner's last record, while it still reads.

    kept_devices gives the devices of a record, or an empty table where the record no longer reads."""
    devices = {}
    if path.exists():
        left_out = {device.name for device in selection.devices}
        devices = {name: entry for name, entry in kept_devices(path).items() if name not in left_out}
    for (owner, device), entry in zip(slices, entries):
        if owner is corner:
            devices[device.name] = entry
    return {"corner": corner.name, "section": corner.section, "temp_c": corner.temp,
            "devices": dict(sorted(devices.items()))}
