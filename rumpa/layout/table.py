from rumpa.errors import RumpaError

MOS_MODELS = {
    "nfet_01v8": ("n", "01v8"),
    "nfet_01v8_lvt": ("n", "lvt"),
    "pfet_01v8": ("p", "01v8"),
    "pfet_01v8_lvt": ("p", "lvt"),
}


def entry(table, cell, name):
    found = table.get(cell, {}).get(name)
    if found is None:
        raise RumpaError(f"the sizes hold no [{cell}.{name}]")
    return found


def device(table, cell, name):
    """The mos arguments of one device of the sizes table."""
    found = entry(table, cell, name)
    if found["model"] not in MOS_MODELS:
        raise RumpaError(f"{cell}.{name}: {found['model']} is not a MOS model")
    kind, flavour = MOS_MODELS[found["model"]]
    return {"kind": kind, "flavour": flavour, "w": found["w"], "l": found["l"], "fingers": found.get("fingers", 1)}


def resistor(table, cell, name):
    """The width and length in um of a high-sheet poly resistor of the sizes table."""
    found = entry(table, cell, name)
    if found["model"] != "res_xhigh_po":
        raise RumpaError(f"{cell}.{name}: {found['model']} is not res_xhigh_po")
    return found["w"], found["l"]
