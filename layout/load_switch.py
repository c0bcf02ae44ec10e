"""Layout of load_switch: the PMOS in one n-well on VOUT and the NMOS in the substrate, routed from the netlist."""

from obelo.block import block
from obelo.kit import load_kit
from obelo.netlist import read_netlist
from obelo.place import label_ports, new_layout, script

CELL = "load_switch"
GUARD = "GND"


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    layout, top = new_layout(f"{CELL}_top")
    switch = block(kit, layout, schematic, GUARD, name=CELL)
    layout.delete_cell(top.cell_index())
    label_ports(kit, switch.cell, schematic.ports, switch.terminals)
    layout.write(gds_path)


if __name__ == "__main__":
    script(CELL, build)
