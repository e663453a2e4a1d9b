* fathom-leak: DC operating points of one cell in one input state ($title)
* Leakage is read from each device's own operating point, not from the supply: a current read
* through a source is quantised near 0.1 pA by the devices' 1 mOhm internal resistances.
* Written by fathom_leak.cells from the template decks/cell_dc.sp.
$header
.include "$cell_netlist"
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol

* supplies and input drivers at the supply parameter, which each point sets to its own VDD
* the ground is the reference node: datum_v = 0 puts it at vss, datum_v = VDD at vdd (the same
* circuit; nodes near VDD become small numbers, whose rounding is finer)
.param datum_v=0
.param supply_v=$vdd_v
Vvdd vdd 0 dc {supply_v-datum_v}
Vvss vss 0 dc {-datum_v}
$input_sources

Xdut $dut_nodes $cell

* initial guesses: nodes that logic fixes at a rail, and floating stack nodes from the stack's own run
$nodesets

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
