import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "csa", "shaper", "disc", "trim_dac")


def mos_lines(text):
    """(name, drain, gate, source, body, model) of every MOS, and the subcircuit's ports."""
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5]:
            devices.append(tuple(words[:6]))
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, devices


def misplaced_returns(text):
    """Inverters whose pmos is on vddd but whose nmos is not between vssd and a vss body."""
    ports, devices = mos_lines(text)
    drivers = [device for device in devices if "pfet" in device[5] and device[3] == "vddd"]
    if drivers and "vssd" not in ports:
        return ["no vssd port"]
    faults = []
    for name, drain, gate, *_ in drivers:
        partners = [device for device in devices if "nfet" in device[5] and device[1:3] == (drain, gate)]
        if not partners:
            faults.append(f"{name}: no nmos on {drain}")
        faults += [f"{partner[0]}: source {partner[3]}, body {partner[4]}" for partner in partners
                   if (partner[3], partner[4]) != ("vssd", "vss")]
    return faults


@pytest.mark.parametrize("block", BLOCKS)
def test_every_driver_returns_to_vssd(block):
    text = (ROOT / "cells" / f"{block}.spice").read_text()
    assert misplaced_returns(text) == []
    assert any(device[3] == "vssd" for device in mos_lines(text)[1])


def test_channel_passes_vssd_to_every_block():
    ports, _ = mos_lines((ROOT / "cells" / "channel.spice").read_text())
    assert ports[-2:] == ["vss", "vssd"]
    for line in (ROOT / "cells" / "channel.spice").read_text().splitlines():
        words = line.split()
        if words and words[-1] in BLOCKS:
            assert words[-3:-1] == ["vss", "vssd"], line


def test_driver_on_vss_is_found():
    text = (ROOT / "cells" / "disc.spice").read_text()
    assert misplaced_returns(text.replace("xout_n disc_out out2 vssd vss", "xout_n disc_out out2 vss vss")) == [
        "xout_n: source vss, body vss"]
    assert misplaced_returns(text.replace("xcal_n cal_n cal vssd vss", "xcal_n cal_n cal vssd vssd")) == [
        "xcal_n: source vssd, body vssd"]


def test_missing_port_or_subckt_is_found():
    text = (ROOT / "cells" / "shaper.spice").read_text()
    assert misplaced_returns(text.replace(" vss vssd\n", " vss\n", 1)) == ["no vssd port"]
    with pytest.raises(ValueError, match="no .subckt"):
        misplaced_returns(text.replace(".subckt", "*"))
