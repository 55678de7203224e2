import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import pdk, spice

# SWEPT AXES
FINGER_WIDTH = {  # um, the unit finger of each device in the layout
    "nfet_01v8": 2.0,
    "pfet_01v8": 4.0,
    "nfet_01v8_lvt": 2.0,
}
DEVICES = tuple(FINGER_WIDTH)
# Every edge of the kit's L bins at our finger widths (0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um), and a point
# inside each bin, because the threshold moves steeply with L at the short end
LENGTHS = (0.15, 0.165, 0.18, 0.21, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 2.8, 4.0, 5.6, 8.0)  # um
VGS_STEP = 0.01
VGS = tuple(round(step * VGS_STEP, 4) for step in range(181))  # 0 to 1.8 V
# Dense in 50 mV steps through the onset of saturation, where gds falls fastest, and up to 2.0 V because the
# pair stands at |VDS| of about 1.7 V at 1.98 V
VDS = tuple(round(step * 0.05, 4) for step in range(1, 13)) + (0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
VSB = (0.0, 0.1, 0.2, 0.3, 0.45, 0.6)
CORNERS = pdk.PROCESS_CORNERS
TEMPERATURES = pdk.TEMPERATURES

# BSIM4 instance values, and the names they are stored under
QUANTITIES = {"id": "id", "gm": "gm", "gds": "gds", "gmbs": "gmb", "cgg": "cgg", "vth": "vth", "vdsat": "vdsat"}
AXES = ("device", "corner", "temp", "l", "vds", "vsb", "vgs")
COLUMNS = AXES + tuple(QUANTITIES.values())


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    device: str
    corner: str
    temp: float
    length: float

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp:g}C_L{self.length:g}".replace("-", "m")

    @property
    def model(self):
        return "sky130_fd_pr__" + self.device


def instance_path(deck):
    return f"@m.xdut.m{deck.model}"


def data_file(vsb_index, vds_index):
    return f"vsb{vsb_index}_vds{vds_index}.dat"


def device_lines(device, length, vgs, vds, vsb):
    """One finger of a device with its source on ground and the three bias sources; magnitudes for the PMOS."""
    if device not in FINGER_WIDTH:
        raise SweepError(f"no finger width for device {device!r}")

    # The PMOS sources are reversed, so each sweeps the magnitude of its voltage from 0 upwards.
    if device.startswith("p"):
        sources = [f"vg 0 g {vgs:g}", f"vd 0 d {vds:g}", f"vb b 0 {vsb:g}"]
    else:
        sources = [f"vg g 0 {vgs:g}", f"vd d 0 {vds:g}", f"vb 0 b {vsb:g}"]
    model = "sky130_fd_pr__" + device
    return [*sources, f"xdut d g 0 b {model} l={length:g} w={FINGER_WIDTH[device]:g} nf=1"]


def deck_text(deck, kit=None):
    """One device, one finger, swept in VGS at every VDS and VSB."""
    lines = device_lines(deck.device, deck.length, VGS[0], VDS[0], 0.0)
    width = FINGER_WIDTH[deck.device]

    path = instance_path(deck)
    vectors = " ".join(f"{path}[{name}]" for name in QUANTITIES)
    control = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for vsb_index, vsb in enumerate(VSB):
        control.append(f"alter vb dc={vsb:g}")
        for vds_index, vds in enumerate(VDS):
            control += [
                f"alter vd dc={vds:g}",
                f"dc vg {VGS[0]:g} {VGS[-1]:g} {VGS_STEP:g}",
                f"wrdata {data_file(vsb_index, vds_index)} {vectors}",
                "destroy all",
            ]

    return "\n".join([
        f"* {deck.model} W={width:g} L={deck.length:g} nf=1, {deck.corner} {deck.temp:g} C",
        pdk.model_header(deck.corner, deck.temp, kit=kit).rstrip(),
        *lines,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_points(deck, folder):
    """The points of one finished deck; a missing file, row or column fails."""
    folder = Path(folder)
    expected_header = ["v-sweep"] + [f"{instance_path(deck)}[{name}]" for name in QUANTITIES]
    blocks, biases = [], []
    for vsb_index, vsb in enumerate(VSB):
        for vds_index, vds in enumerate(VDS):
            path = folder / data_file(vsb_index, vds_index)
            if not path.is_file():
                raise SweepError(f"{folder}: {path.name} was not written")
            header, _, body = path.read_text().partition("\n")
            if header.split() != expected_header:
                raise SweepError(f"{path}: unexpected columns {header.strip()}")
            rows = [line.split() for line in body.split("\n") if line.strip()]
            if len(rows) != len(VGS):
                raise SweepError(f"{path}: {len(rows)} points, the sweep has {len(VGS)}")
            try:
                values = np.array(rows, dtype=float)
            except ValueError:
                raise SweepError(f"{path}: a row is short or a value does not parse") from None
            if values.ndim != 2 or values.shape[1] != len(expected_header) or not np.all(np.isfinite(values)):
                raise SweepError(f"{path}: a row is short or not finite")
            if not np.allclose(values[:, 0], VGS, rtol=0, atol=1e-6):
                raise SweepError(f"{path}: the VGS points are not the swept grid")
            blocks.append(np.abs(values[:, 1:]))
            biases.append((vds, vsb))

    # One frame per deck, built from whole columns, because a frame per file costs more than the parsing.
    count = len(VGS)
    stored = np.concatenate(blocks)
    columns = {
        "device": np.full(len(stored), deck.device),
        "corner": np.full(len(stored), deck.corner),
        "temp": np.full(len(stored), float(deck.temp)),
        "l": np.full(len(stored), deck.length),
        "vds": np.repeat([vds for vds, _ in biases], count),
        "vsb": np.repeat([vsb for _, vsb in biases], count),
        "vgs": np.tile(np.array(VGS), len(biases)),
    }
    columns.update({name: stored[:, index] for index, name in enumerate(QUANTITIES.values())})
    return pd.DataFrame(columns)[list(COLUMNS)]


def run_one(deck, build, kit=None):
    folder = Path(build) / deck.name
    try:
        spice.run_deck(deck_text(deck, kit=kit), folder)
        points = read_points(deck, folder)
    except (pdk.KitMissing, spice.SpiceError, OSError) as error:
        raise SweepError(f"deck {deck.name} failed in {folder}: {error}") from None

    # The data files of a full sweep fill 2.4 GB, which every copy of the tree would carry. A failed
    # deck keeps them; a read one keeps only its deck and log.
    for path in folder.glob("*.dat"):
        path.unlink()
    return points


def plan(devices=DEVICES, corners=CORNERS, temps=TEMPERATURES, lengths=LENGTHS):
    return [Deck(device, corner, temp, length)
            for device in devices for corner in corners for temp in temps for length in lengths]


def run(decks, build, jobs=None, kit=None, progress=True):
    """Run the decks through a pool and return their points; one failed deck fails the whole sweep."""
    if not decks:
        raise SweepError("no decks to run")
    jobs = jobs or os.cpu_count() or 1
    results = {}
    bar = None
    if progress:
        from tqdm import tqdm
        bar = tqdm(total=len(decks), unit="deck", desc="sweep", disable=None)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, deck, build, kit): deck for deck in decks}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                if bar is not None:
                    bar.update()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        finally:
            if bar is not None:
                bar.close()

    return pd.concat([results[deck] for deck in decks], ignore_index=True)
