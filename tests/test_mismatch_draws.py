# ------------------------------------------------------------------------------
# test_mismatch_draws.py  block decks draw the converter's mismatch
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ramp_array", "sampler", "reset_switch", "comparator")
NFET = "msky130_fd_pr__nfet_01v8"
LVT_N = "msky130_fd_pr__nfet_01v8_lvt"
LVT_P = "msky130_fd_pr__pfet_01v8_lvt"

# one device of each block, by its path below the block's instance
DEVICES = {
    "comparator": [f"xn1.{LVT_N}", f"xp1.{LVT_P}"],
    "sampler": [f"xswitch_p.{LVT_P}"],
    "reset": [f"xm1.{NFET}"],
    "array": [f"xdecap_0.{NFET}"],
}

# where each block sits in each deck
PLACES = {
    "model_check": {"comparator": "xdut.xcore.xcomparator", "sampler": "xdut.xcore.xsampler",
                    "reset": "xdut.xcore.xreset", "array": "xdut.xcore.xarray"},
    "model_comparator": {"comparator": "xdut"},
    "model_sampler": {"comparator": "xcomparator", "sampler": "xsampler", "reset": "xreset"},
    "model_ramp": {"comparator": "xcomparator", "sampler": "xsampler", "reset": "xreset", "array": "xarray"},
}


def deck(name, folder):
    """The deck with a mismatch header, the schematic cells, and a control
    block that prints the drawn threshold shift of each listed device."""
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n"
                      ".option seed=5\n.temp 25\n.param vdd=1.8\n.param vref=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    text = spice_deck.compose(ROOT / "benches" / f"{name}.sp", ROOT, header, netlist)
    text = re.sub(r"(?s)\.control(?!.*\.control).*?\.endc", "", text)
    shows = [f"show m.{place}.{device} : delvto" for block, place in PLACES[name].items() for device in DEVICES[block]]
    return text.replace("\n.end\n", "\n.control\n" + "\n".join(shows) + "\n.endc\n.end\n")


def draws(name, folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck(name, folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    values = [float(value) for value in re.findall(r"^\s*delvto\s+(\S+)", done.stdout, re.M)]
    expected = sum(len(DEVICES[block]) for block in PLACES[name])
    assert len(values) == expected, done.stdout[-2000:]
    found, index = {}, 0
    for block in PLACES[name]:
        for device in DEVICES[block]:
            found[(block, device)] = values[index]
            index += 1
    return found


def test_block_decks_draw_the_converters_devices(tmp_path):
    folders = {name: tmp_path / name for name in PLACES}
    for folder in folders.values():
        folder.mkdir()
    converter = draws("model_check", folders["model_check"])
    assert len(set(converter.values())) == len(converter)
    for name in ("model_comparator", "model_sampler", "model_ramp"):
        found = draws(name, folders[name])
        for key, value in found.items():
            assert value == converter[key], f"{name}: {key} drew {value}, the converter {converter[key]}"


def test_a_deck_in_another_order_draws_other_devices(tmp_path):
    # the sampler ahead of the comparator, as a slip in a block deck would put it
    converter = draws("model_check", tmp_path)
    deck_text = (ROOT / "benches/model_sampler.sp").read_text()
    swapped = re.sub(r"(?m)^(xcomparator .*)\n(xsampler .*)$", r"\2\n\1", deck_text)
    assert swapped != deck_text
    other = tmp_path / "swapped"
    other.mkdir()
    (other / "model_sampler_swapped.sp").write_text(swapped)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    text = spice_deck.compose(other / "model_sampler_swapped.sp", ROOT, header, netlist)
    text = re.sub(r"(?s)\.control(?!.*\.control).*?\.endc", "", text)
    text = text.replace("\n.end\n", f"\n.control\nshow m.xcomparator.xn1.{LVT_N} : delvto\n.endc\n.end\n")
    (other / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (other / "swapped.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "swapped.sp"], cwd=other, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(other)}, timeout=600)
    values = [float(value) for value in re.findall(r"^\s*delvto\s+(\S+)", done.stdout, re.M)]
    assert len(values) == 1, done.stdout[-2000:]
    assert values[0] != converter[("comparator", f"xn1.{LVT_N}")]
