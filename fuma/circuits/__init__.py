from fuma.sized import sizes

from .adder import AdderSizing, FullAdder
from .buffer import Buffer, BufferSizing
from .fill import Fill, FillSizing
from .inverter import Inverter, Sizing
from .majority import Majority, MajoritySizing, Minority
from .params import resized
from .tie import Tie, TieSizing

CELLS = {
    "INV_X1": (Inverter, Sizing()),
    "BUF_X2": (Buffer, BufferSizing()),
    "TIE": (Tie, TieSizing()),
    "MIN3_X1": (Minority, Sizing()),
    "MAJ3_X1": (Majority, MajoritySizing()),
    "FA_X1": (FullAdder, AdderSizing()),
    "FILL1": (Fill, FillSizing(sites=1)),
    "FILL4": (Fill, FillSizing(sites=4)),
}

# sizings chosen by the sizing loop, each a cell of its own beside its unsized base
for name, entry in sizes().items():
    generator, sizing = CELLS[entry.pop("base")]
    CELLS[name] = (generator, resized(sizing, entry))
