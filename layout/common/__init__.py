from .devices import kit_device, mim_cap, mosfet, new_library, res_high_po, standard_cell
from .draw import METALS, boxes, label, rect, tap_ring, via_stack, wire, write
from .layers import layer, snap
