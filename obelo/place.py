"""Steps that every cell's layout script shares."""

from .kit import KitError
from .shapes import Drawing


def label_ports(kit, top, ports, terminals):
    """Label each port once, on the metal of its first terminal, in the top cell."""
    draw = Drawing(kit, top)
    for port in ports:
        found = [terminal for terminal in terminals if terminal.net == port]
        if not found:
            raise KitError(f"{top.name}: the port {port} has no terminal in the layout")
        draw.label(found[0].layer, port, found[0].box.center())
