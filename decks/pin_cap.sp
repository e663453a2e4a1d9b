* fathom-leak: input pin capacitance of one cell pin by charge over swing ($title)
* The pin is ramped from 0 to VDD and, once the cell has settled, back to 0; the other inputs sit
* at a side state in which the pin switches an output, so the charge includes the Miller charge
* of the switching gates. Outputs are left unloaded: only the pin's own charge is measured.
* The charge is the integral of the pin source's current over a window that opens before each
* edge and closes long after it; C = |Q| / VDD for each edge.
* Written by fathom_leak.caps from the template decks/pin_cap.sp.
$header
.include "$cell_netlist"
.options itl1=$itl1 gminsteps=$gminsteps srcsteps=$srcsteps

* supplies and the other inputs' drivers; each point alters them to its own VDD
Vvdd vdd 0 dc $vdd_v
Vvss vss 0 dc 0
$side_sources

* the measured pin: the PWL is rebuilt for each point's VDD
Vpin $pin_node 0 pwl($pin_pwl)

Xdut $dut_nodes $cell

* initial guesses: the nodes that logic fixes at a rail before the first edge; without them the
* first operating point can fail (NAND3xp33 R with B=C=1 at 25 C does, in Newton, gmin and source
* stepping alike)
$nodesets

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
