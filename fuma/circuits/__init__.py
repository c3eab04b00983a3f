from .inverter import Inverter, Sizing
from .majority import Majority, MajoritySizing, Minority

CELLS = {
    "INV_X1": (Inverter, Sizing()),
    "MIN3_X1": (Minority, Sizing()),
    "MAJ3_X1": (Majority, MajoritySizing()),
}
