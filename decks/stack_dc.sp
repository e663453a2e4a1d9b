* fathom-leak: DC operating points of one stack alone ($title)
* The stack's devices exactly as in the cell (model, L, nfin, source and drain order); gates and
* end nodes at their rails, internal nodes free. Power is the devices' own sum of V*I.
* Written by fathom_leak.cells from the template decks/stack_dc.sp.
$header
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol

* the ground is the reference node: datum_v = 0 puts it at vss, datum_v = VDD at vdd (the same
* circuit; nodes near VDD become small numbers, whose rounding is finer)
.param datum_v=0
.param supply_v=$vdd_v
Vvdd vdd 0 dc {supply_v-datum_v}
Vvss vss 0 dc {-datum_v}

$devices

* initial guesses for the internal nodes; the solution checks judge where they end
$nodesets

* what each point prints (print all)
$saves

.control
set num_threads=1
set numdgt=12
$points
.endc
.end
