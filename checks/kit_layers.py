"""Layers of the IHP SG13G2 kit"""

import os
import re
import xml.etree.ElementTree

LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")


class KitError(Exception):
    """A kit layer file that is missing, garbled or lacks a layer."""


def layer_file():
    """Returns the path of the kit's layer file under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the kit's layer file $PDK_ROOT/{LAYER_FILE} cannot be found")
    return os.path.join(root, LAYER_FILE)


def read(path):
    """Returns every layer name of a KLayout layer-properties file with the sources given for it."""
    if not os.path.isfile(path):
        raise KitError(f"{path}: no such file (the kit's layer file, found from PDK_ROOT)")
    try:
        root = xml.etree.ElementTree.parse(path).getroot()
    except (OSError, xml.etree.ElementTree.ParseError) as error:
        raise KitError(f"{path}: not a KLayout layer-properties file ({error})") from error
    if root.tag != "layer-properties":
        raise KitError(f"{path}: not a KLayout layer-properties file (its root element is <{root.tag}>)")

    # collect the sources, group members included
    sources = {}
    for entry in root.iter():
        if entry.tag not in ("properties", "group-members"):
            continue
        name = (entry.findtext("name") or "").strip()
        if name:
            sources.setdefault(name, []).append((entry.findtext("source") or "").strip())
    if not sources:
        raise KitError(f"{path}: not a KLayout layer-properties file (no named layer in it)")
    return sources


def layers(names, path=None):
    """Returns {name: (layer, datatype)} for each name, read from the kit's layer file."""
    path = path or layer_file()
    sources = read(path)
    found = {}
    for name in names:
        given = sorted(set(sources.get(name, [])))
        if not given:
            raise KitError(f"{path}: layer {name} is not in the kit's layer file")
        if len(given) > 1:
            raise KitError(f"{path}: layer {name} is given {len(given)} times, as {' and '.join(given)}")
        match = SOURCE.fullmatch(given[0])
        if not match:
            raise KitError(f"{path}: layer {name} has the source '{given[0]}', not layer/datatype")
        found[name] = (int(match.group(1)), int(match.group(2)))
    return found
