"""The replica column's start path is typed in as scaled copies of the column select and local
wordline driver that every data word uses: the same devices, connections and lengths, with widths
chosen for the copy's own load."""
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    ports, devices, inside = None, [], False
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            ports, inside = fields[2:], True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0].upper().startswith("X"):
            devices.append(fields)
    if ports is None:
        raise ValueError(f"{name} not found in {path}")
    return ports, devices


def shape(name, nets, model, parameters):
    """A device without its width and junction sizes."""
    length = [field for field in parameters if field.startswith("l=")]
    return (name, *nets, model, *length)


def renamed(devices, prefix, mapping, internal):
    result = set()
    for name, drain, gate, source, body, model, *parameters in devices:
        nets = [mapping.get(net, internal + net) for net in (drain, gate, source, body)]
        result.add(shape(prefix + name[1:], nets, model, parameters))
    return result


def replica_devices(prefix):
    _, devices = subcircuit(ROOT / "cells" / "replica_column.spice", "replica_column")
    return {shape(name, (drain, gate, source, body), model, parameters)
            for name, drain, gate, source, body, model, *parameters in devices if name.startswith(prefix)}


@pytest.mark.parametrize("cell, prefix, connections, internal", [
    ("column_select", "XCS", ["vddp", "start", "pc", "vddp", "vss"], "cs_"),
    ("wordline_driver", "XWD", ["vddp", "cut1b", "pc", "wlr1", "reset", "vddp", "vss"], "wd_"),
])
def test_start_path_matches_the_data_path(cell, prefix, connections, internal):
    ports, devices = subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    expected = renamed(devices, prefix, dict(zip(ports, connections)), internal)
    assert replica_devices(prefix) == expected


def test_a_changed_connection_is_seen():
    ports, devices = subcircuit(ROOT / "cells" / "wordline_driver.spice", "wordline_driver")
    mapping = dict(zip(ports, ["vddp", "vddp", "pc", "wlr1", "reset", "vddp", "vss"]))
    assert replica_devices("XWD") != renamed(devices, "XWD", mapping, "wd_")


def test_a_changed_length_is_seen():
    ports, devices = subcircuit(ROOT / "cells" / "wordline_driver.spice", "wordline_driver")
    devices = [[field.replace("l=0.15", "l=0.18") for field in device] for device in devices]
    mapping = dict(zip(ports, ["vddp", "cut1b", "pc", "wlr1", "reset", "vddp", "vss"]))
    assert replica_devices("XWD") != renamed(devices, "XWD", mapping, "wd_")


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError):
        subcircuit(ROOT / "cells" / "bitcell.spice", "no_such_cell")
