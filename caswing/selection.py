from dataclasses import dataclass

from caswing.kit import Kit
from caswing.plan import Corner, Device, Plan, PlanError, corners as plan_corners


@dataclass(frozen=True)
class Selection:
    corners: tuple[Corner, ...]
    devices: tuple[Device, ...]

    def slices(self) -> list[tuple[Corner, Device]]:
        return [(corner, device) for corner in self.corners for device in self.devices]


def select(plan: Plan, kit: Kit, corners: list[str] | None = None, devices: list[str] | None = None) -> Selection:
    records = plan_corners(plan, kit)
    for name in corners or []:
        if name not in [corner.name for corner in records]:
            raise PlanError(f"{plan.path}: the plan has no corner {name}")
    for name in devices or []:
        if name not in [device.name for device in plan.devices]:
            raise PlanError(f"{plan.path}: the plan has no device {name}")
    return Selection(
        corners=tuple(corner for corner in records if not corners or corner.name in corners),
        devices=tuple(device for device in plan.devices if not devices or device.name in devices),
    )
