* fathom-leak: input pin capacitance of one cell pin by charge over swing ($title)
* The pin is ramped from 0 to VDD and, once the cell has settled, back to 0; the other inputs sit
* at a side state in which the pin switches an output, so the charge includes the Miller charge
* of the switching gates. Outputs are left unloaded: only the pin's own charge is measured.
* The charge is the integral of the pin source's current over a window that opens before each
* edge and closes long after it; C = |Q| / VDD for each edge.
* Written by fathom_leak.caps from the template decks/pin_cap.sp.
$header
.include "$cell_netlist"
* off stacks at -40 C conduct 1e-13 S beside the devices' 1 mOhm internal resistances: the initial
* operating point needs a gmin below theirs and pivots that tolerate the spread
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol pivrel=$pivrel

* supplies, the other inputs' drivers and the ramp's high level follow the supply parameter,
* which each point sets to its own VDD
* the ground is the reference node: datum_v = 0 puts it at vss, datum_v = VDD at vdd (the same
* circuit; a solver setting of the project's that the first operating point may need)
.param datum_v=0
.param supply_v=$vdd_v
Vvdd vdd 0 dc {supply_v-datum_v}
Vvss vss 0 dc {-datum_v}
$side_sources

* the measured pin: rise, hold, fall, hold
Vpin $pin_node 0 pwl($pin_pwl)

Xdut $dut_nodes $cell

* initial guesses for the first operating point: the nodes that logic fixes at a rail before the
* first edge, at each point's VDD (with gmin stepping left to its count of 100 and no guesses,
* NAND3xp33 R with B=C=1 at 25 C failed Newton, gmin and source stepping)
$nodesets

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
