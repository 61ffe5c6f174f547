import shutil
import subprocess

from caswing.kit import find_kit


def operating_point(folder, device, length, vd, vg, width=1.0, vb=0.0, size=None):
    """Drain current into the drain and PSP's vth of one device at one bias, by .op in its own deck. Size, when
    given, is the instance's whole size in place of its width and length."""
    kit = find_kit()
    size = f"w={width}u l={length}u ng=1" if size is None else size
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "op.sp").write_text(
        f"* operating point\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n"
        f"vd d 0 {vd}\nvg g 0 {vg}\nvb b 0 {vb}\nxm d g 0 b {device} {size}\n"
        f".control\nset num_threads=1\nop\nprint i(vd) @n.xm.n{device}[vth]\n.endc\n.end\n"
    )
    output = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=kit.env(),
                            capture_output=True, text=True, check=True).stdout
    values = {}
    for line in output.splitlines():
        if line.startswith(("i(vd)", "@n.")) and "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    return -values["i(vd)"], values[f"@n.xm.n{device}[vth]"]
