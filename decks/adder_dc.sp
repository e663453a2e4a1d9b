* fathom-leak: DC operating points of a mapped design over its input vectors ($title)
* Written by fathom_leak.adder from the template decks/adder_dc.sp. The instances are the kit's own
* subcircuits, read afresh from its netlist; each point sets the input levels and its nodesets.
$header
.include "$cells_netlist"
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol gminsteps=0 srcsteps=0

* supplies and input drivers at the supply parameter (datum_v moves the ground to vdd, as in cell_dc.sp)
.param datum_v=0
.param supply_v=$vdd_v
Vvdd vdd 0 dc {supply_v-datum_v}
Vvss vss 0 dc {-datum_v}
$input_params
$input_sources

$instances

* initial guesses per net: a rail from the logic, or a floating node from its stack's own run
$guess_params
$nodesets

* what each point prints (print all)
$saves

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
