from .devices import kit_device, mim_cap, mosfet, new_library, res_high_po, standard_cell
from .draw import METALS, boxes, label, rect, tap_ring, via_stack, wire, write
from .layers import layer, snap
from .wells import deep_nwell, li1_contact, n_tap_ring
from .arrays import Risers, Strip, Tracks, ring, via1
