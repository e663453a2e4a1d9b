* fathom-leak: DC operating points of one stack alone ($title)
* The stack's devices exactly as in the cell (model, L, nfin, source and drain order); gates and
* end nodes at their rails, internal nodes free. Power is the devices' own sum of V*I.
* Written by fathom_leak.stacks from the template decks/stack_dc.sp.
$header
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol

.param supply_v=$vdd_v
Vvdd vdd 0 dc {supply_v}
Vvss vss 0 dc 0

$devices

* initial guesses for the internal nodes; the solution checks judge where they end
$nodesets

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
