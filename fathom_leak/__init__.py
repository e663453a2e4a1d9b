"""fathom-leak: off-state leakage of the ASAP7 FinFETs, measured in ngspice, fitted, written as Liberty."""
