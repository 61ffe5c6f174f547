from dataclasses import dataclass

from caswing.kit import Kit
from caswing.plan import Corner, Device, Plan, PlanError, check_devices, corners as plan_corners, order_corners


@dataclass(frozen=True)
class Selection:
    corners: tuple[Corner, ...]
    devices: tuple[Device, ...]
    order_corners: tuple[Corner, ...] = ()

    def slices(self) -> list[tuple[Corner, Device]]:
        return [(corner, device) for corner in self.corners for device in self.devices]

    def sweeps(self, kinds: tuple[str, ...] | None = None) -> list[tuple[str, Corner, Device]]:
        # caswing.sweep loads numpy and scipy, and the command line reads a selection before any stage runs, so
        # it is imported here.
        from caswing.sweep import KINDS, ORDER_KINDS

        kinds = KINDS if kinds is None else kinds

        # Every kind at the sign-off corners, and the order kinds again at the order temperature.
        chosen = [(kind, corner, device) for corner in self.corners for device in self.devices for kind in kinds]
        chosen += [(kind, corner, device) for corner in self.order_corners if corner not in self.corners
                   for device in self.devices for kind in kinds if kind in ORDER_KINDS]
        return chosen


def select(plan: Plan, kit: Kit, corners: list[str] | None = None, devices: list[str] | None = None) -> Selection:
    records = plan_corners(plan, kit)
    check_devices(plan, kit)
    for name in corners or []:
        if name not in [corner.name for corner in records]:
            raise PlanError(f"{plan.path}: the plan has no corner {name}")
    for name in devices or []:
        if name not in [device.name for device in plan.devices]:
            raise PlanError(f"{plan.path}: the plan has no device {name}")
    return Selection(
        corners=tuple(corner for corner in records if not corners or corner.name in corners),
        devices=tuple(device for device in plan.devices if not devices or device.name in devices),
        order_corners=tuple(corner for corner in order_corners(plan, kit) if not corners or corner.name in corners),
    )
