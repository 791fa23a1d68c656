from . import clinv, dff, inv, nor2, schmitt

CELLS = {"inv": inv, "clinv": clinv, "nor2": nor2, "schmitt": schmitt, "dff": dff}
