import argparse
import functools
import hashlib
import itertools
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# GRID
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
L_UM = (0.13, 0.15, 0.18, 0.2, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0)
VGS = tuple(round(0.01 * step, 2) for step in range(121))
# dense through the knee from triode to saturation, where cascodes and
# switches sit
VDS = (0.0, 0.02, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4) + tuple(round(0.1 * step, 1) for step in range(5, 13))
VSB = (0.0, 0.3, 0.6)
FINGER_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0)  # one finger each, side by side in every deck

# Quantities of the PSP instance. The intrinsic capacitances exclude the
# overlaps and the drain junction, so those three are saved beside them.
# cdg, the drain's response to the gate, sets the current gain at fT. The
# drain junction is kept in its bottom, STI-edge and gate-edge parts, which
# scale differently when fingers share a drain.
QUANTITIES = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cgsol", "cgdol", "cjd",
              "cjdbot", "cjdsti", "cjdgat", "vth", "vdss", "sid", "sfl")
SAVED = ("id",) + QUANTITIES

# The kit's overlap capacitance has a part that grows with the finger width
# alone, not with the number of fingers, so a device of two widest fingers
# runs beside the single fingers and gives the split.
PAIR_QUANTITIES = ("cgsol", "cgdol")
PAIR_SAVED = ("id",) + PAIR_QUANTITIES
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
DECK_SECONDS = 300  # guard against a hung run only; a deck takes about 1 s


class TableError(RuntimeError):
    """A table build that could not give every point of the grid."""


def corner_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"


CORNERS = {corner_name(process, temp): (process, temp) for process in PROCESSES for temp in TEMPERATURES}


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = root / "libs.tech" / "ngspice" / "models"
    missing = [name for name in MODEL_FILES if not (models / name).is_file()]
    if missing:
        raise TableError(f"no IHP SG13G2 ngspice models under {root} ({', '.join(missing)} missing)")
    return root


def kit_digest(root=None):
    return _digest(root or kit_root())


@functools.lru_cache(maxsize=None)
def _digest(root):
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((root / "libs.tech" / "ngspice" / "models" / name).read_bytes())
    osdi = root / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    if osdi.is_file():
        digest.update(osdi.read_bytes())
    return digest.hexdigest()


def ngspice_env():
    # The kit's OSDI models start an OpenMP worker beside every ngspice run
    # that OMP_NUM_THREADS alone does not stop. Two runs pinned to two cores
    # then spin against each other and a 1 s deck takes 30 s, so the thread
    # limit is set as well.
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1",
                OMP_THREAD_LIMIT="1")


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise TableError(f"ngspice --version printed no version: {done.stdout.strip()[:200]}")
    return lines[0]


# DECKS
def instance(device, index=None):
    return f"n.xm{'' if index is None else index}.n{DEVICES[device]}"


def columns(device):
    pair = len(FINGER_UM)
    return ([column for index in range(len(FINGER_UM))
             for column in [f"i(va{index})"] + [f"@{instance(device, index)}[{quantity}]" for quantity in QUANTITIES]]
            + [f"i(va{pair})"] + [f"@{instance(device, pair)}[{quantity}]" for quantity in PAIR_QUANTITIES])


def deck(device, process, temp, l_um, vsb):
    # PMOS runs with its source at 0 V and the other terminals mirrored, so
    # both devices share one grid of magnitudes.
    sign = 1 if device == "nmos" else -1
    vectors = " ".join(columns(device))
    shapes = [(width, 1) for width in FINGER_UM] + [(2 * FINGER_UM[-1], 2)]
    devices = "\n".join(f"xm{index} d{index} g 0 b {DEVICES[device]} w={width:g}u l={l_um}u ng={count}\n"
                        f"va{index} d d{index} 0" for index, (width, count) in enumerate(shapes))
    steps = " ".join(f"{sign * vds:g}" for vds in VDS)
    return f"""* siegm.tables {device} {corner_name(process, temp)} l={l_um}u vsb={vsb}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
{devices}
vd d 0 0
vg g 0 0
vb b 0 {-sign * vsb:g}
.control
save {vectors}
set filetype=binary
let index = 0
foreach vds {steps}
  alter vd dc = $vds
  dc vg 0 {sign * VGS[-1]:g} {sign * 0.01:g}
  write sweep{{$&index}}.raw {vectors}
  let index = index + 1
end
quit 0
.endc
.end
"""


def read_raw(path):
    """Variable names and values (variable, point) of a real binary raw file that ngspice wrote."""
    if not path.is_file():
        raise TableError(f"{path.name} missing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise TableError(f"{path.name}: no binary section")
    header = data[:mark].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path.name}: a header without a number of variables and points") from None
    if fields.get("Flags") != "real":
        raise TableError(f"{path.name}: flags {fields.get('Flags')!r}, expected real")
    try:
        start = header.index("Variables:") + 1
    except ValueError:
        raise TableError(f"{path.name}: no list of variables") from None
    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise TableError(f"{path.name}: variable line {line.strip()!r}")
        name = words[1]
        # ngspice writes some instance quantities as v(@...)
        if name.startswith("v(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count:
        raise TableError(f"{path.name}: {len(names)} variables listed, {count} in the header")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path.name}: {len(body)} bytes for {count} variables of {points} points")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count).T


def read_sweep(path, device):
    """One VGS sweep: the single fingers as (width, quantity, VGS) and the two-finger device as (quantity, VGS)."""
    names, values = read_raw(path)
    expected = ["v(v-sweep)"] + columns(device)
    if names != expected:
        wrong = next((found, wanted) for found, wanted in zip(names + [None] * len(expected), expected) if found != wanted)
        raise TableError(f"{path.name}: variable {wrong[0]} where {wrong[1]} was expected")
    if values.shape[1] != len(VGS):
        raise TableError(f"{path.name}: {values.shape[1]} points, expected {len(VGS)}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path.name}: a value that is not finite")
    sign = 1 if device == "nmos" else -1
    if np.max(np.abs(sign * values[0] - np.array(VGS))) > 1e-6:
        raise TableError(f"{path.name}: the swept VGS is not the grid")
    single = values[1:-len(PAIR_SAVED)].reshape(len(FINGER_UM), len(SAVED), len(VGS)).copy()
    pair = values[-len(PAIR_SAVED):].copy()
    # drain current into the drain for NMOS, out of it for PMOS
    single[:, 0] *= sign
    pair[0] *= sign
    return single, pair


def run_ngspice(text, folder, label, seconds=DECK_SECONDS):
    """One deck in batch in its own folder; its standard output, or an error that names it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_env(), capture_output=True,
                              text=True, timeout=seconds)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"deck {label} ran past {seconds} s") from None
    if done.returncode != 0:
        raise TableError(f"deck {label}: ngspice exit {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
    return done.stdout


def run_deck(device, process, temp, l_um, vsb, folder):
    label = f"{device} {corner_name(process, temp)} L={l_um} um VSB={vsb} V"
    run_ngspice(deck(device, process, temp, l_um, vsb), folder, label)
    try:
        sweeps = [read_sweep(folder / f"sweep{index}.raw", device) for index in range(len(VDS))]
        return np.stack([single for single, _ in sweeps], axis=2), np.stack([pair for _, pair in sweeps], axis=1)
    except TableError as err:
        raise TableError(f"deck {label}: {err}") from None


def write(folder, device, corner, grid, pair, meta):
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(pair))):
        raise TableError(f"{device} {corner}: the grid has holes")
    process, temp = CORNERS[corner]
    path = folder / f"{device}_{corner}.npz"
    # single precision holds seven digits, far finer than the interpolation
    np.savez_compressed(path, **{name: grid[:, index] for index, name in enumerate(SAVED)},
                        **{f"pair_{name}": pair[index] for index, name in enumerate(PAIR_SAVED)},
                        finger_um=np.array(FINGER_UM), l_um=np.array(L_UM), vgs=np.array(VGS), vds=np.array(VDS),
                        vsb=np.array(VSB), device=np.array(device), model=np.array(DEVICES[device]),
                        corner=np.array(corner), process=np.array(process), temp=np.array(float(temp)),
                        quantities=np.array(SAVED), **{key: np.array(value) for key, value in meta.items()})
    return path


def build(output, jobs=2, devices=tuple(DEVICES), corners=tuple(CORNERS), command=None):
    """Every deck of the chosen devices and corners, then one table file each; nothing is written unless all ran."""
    unknown = [device for device in devices if device not in DEVICES] + [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise TableError(f"unknown device or corner: {', '.join(unknown)} (devices {', '.join(DEVICES)}; corners {', '.join(CORNERS)})")
    if jobs < 1:
        raise TableError(f"--jobs {jobs}: at least one worker is needed")
    root = kit_root()
    meta = {"kit": f"ihp-sg13g2 at {root}", "kit_digest": kit_digest(root), "ngspice": ngspice_version(),
            "command": command or "siegm.tables.build"}
    decks = [(device, corner, index_l, index_vsb)
             for device in devices for corner in corners
             for index_l, index_vsb in itertools.product(range(len(L_UM)), range(len(VSB)))]
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".partial-", dir=output) as scratch:
        def one(index):
            device, corner, index_l, index_vsb = decks[index]
            process, temp = CORNERS[corner]
            return run_deck(device, process, temp, L_UM[index_l], VSB[index_vsb], Path(scratch) / f"deck{index}")

        # Decks come back in order, so each table is complete, written and
        # dropped from memory before the next one fills.
        shape = (len(FINGER_UM), len(SAVED), len(L_UM), len(VSB), len(VDS), len(VGS))
        pair_shape = (len(PAIR_SAVED), len(L_UM), len(VSB), len(VDS), len(VGS))
        written = []
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(one, index) for index in range(len(decks))]
            try:
                grid = None
                for index, (device, corner, index_l, index_vsb) in enumerate(decks):
                    if grid is None:
                        grid = np.full(shape, np.nan, dtype=np.float32)
                        pair = np.full(pair_shape, np.nan, dtype=np.float32)
                    grid[:, :, index_l, index_vsb], pair[:, index_l, index_vsb] = futures[index].result()
                    futures[index] = None
                    if index_l == len(L_UM) - 1 and index_vsb == len(VSB) - 1:
                        written.append(write(Path(scratch), device, corner, grid, pair, meta))
                        grid = None
            except BaseException:
                for future in futures:
                    if future is not None:
                        future.cancel()
                raise
        for path in written:
            os.replace(path, output / path.name)
    return [output / path.name for path in written], len(decks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.tables",
                                     description="Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write the sizing tables.")
    parser.add_argument("-o", "--output", default="build/tables", help="folder of the table files (default: build/tables)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), help="default: nmos pmos")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="default: all nine")
    args = parser.parse_args(argv)
    command = "python3 -m siegm.tables " + " ".join(shlex.quote(arg) for arg in (sys.argv[1:] if argv is None else argv))
    start = time.monotonic()
    try:
        written, count = build(args.output, args.jobs, args.devices, args.corners, command.strip())
    except TableError as err:
        print(f"siegm.tables: {err}; no table was written", file=sys.stderr)
        return 1
    print(f"siegm.tables: {count} decks, {len(written)} tables in {args.output}, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
