* A plain 1 fF capacitor, wired as a cell with the kit's rail ports, for the pin-capacitance deck:
* charge over swing must give 1 fF on the rise and on the fall. The capacitor sits behind 10 kOhm
* (10 ps time constant) so that part of its charge arrives after the ramp has ended, which a window
* that closed with the ramp would miss.
.subckt CAP1F VSS VDD A
R1 A mid 10k
C1 mid VSS 1f
.ends
