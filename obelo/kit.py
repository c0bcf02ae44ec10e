"""Access to the SG13G2 kit: its PCell library, layer table and rule values."""

import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
LIBRARY_NAME = "SG13_dev"


class KitError(RuntimeError):
    pass


class Kit:
    def __init__(self, root, layers, rules, params, library):
        self.root = root
        self.layers = layers
        self.rules = rules
        self.params = params
        self.library = library

    def layer(self, name):
        """The (layer, datatype) of a name such as 'Metal1' or 'Metal1.text'."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self.layers:
            raise KitError(f"the kit has no layer {key}")
        return self.layers[key]

    def rule(self, name):
        """A rule value in um, named as the kit's DRC tables name it (Cnt_a, NBL_f)."""
        if name not in self.rules:
            raise KitError(f"the kit's DRC tables have no rule {name}")
        return self.rules[name]


def kit_root(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported: Obelo draws for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit '{name}' not found: {root}/libs.tech/klayout does not exist (PDK_ROOT={pdk_root})")
    return root


def _kit_file(root, relative, what):
    path = root / relative
    if not path.is_file():
        raise KitError(f"the kit's {what} are missing: {path}")
    return path


def _layer_table(root):
    path = _kit_file(root, "libs.tech/klayout/tech/sg13g2.lyp", "layer properties")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name] = (int(layer), int(datatype))
    if "Activ.drawing" not in table:
        raise KitError(f"{path} holds no layer Activ.drawing")
    return table


def _rules(root):
    path = _kit_file(root, "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", "rule values")
    return {name: float(value) for name, value in json.loads(path.read_text())["drc_rules"].items()
            if isinstance(value, (int, float))}


def _params(root):
    path = _kit_file(root, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", "PCell parameters")
    return json.loads(path.read_text())["techParams"]


def _library(root):
    python = root / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if not folder.is_dir():
            raise KitError(f"the kit's PCell code is missing: {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db

    library = db.Library.library_by_name(LIBRARY_NAME)
    if library is None:
        # The kit's PCell code imports pya, which the klayout package provides. It also writes preprocessed
        # modules to fixed names in the temporary folder and deletes them, so that two processes loading it at
        # once break each other. Give the import a folder of its own.
        private = tempfile.mkdtemp(prefix="obelo-kit-")
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)

        library = db.Library.library_by_name(LIBRARY_NAME)
    if library is None:
        raise KitError(f"loading {python}/sg13g2_pycell_lib registered no library {LIBRARY_NAME}")
    return library


def load_kit(name=KIT_NAME):
    return _load(kit_root(name))


@lru_cache(maxsize=None)
def _load(root):
    return Kit(root, _layer_table(root), _rules(root), _params(root), _library(root))
