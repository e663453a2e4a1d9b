* fathom-leak: one device alone, ID against VG ($title)
* Source and bulk at 0 V; the gate and drain sources set each point's bias. A PMOS is driven
* mirrored (gate at -VG, drain at -VD), so both polarities are read against the same VG axis.
* Currents are read from the device's own operating point (the terminal currents ideff, iseff,
* igtot, isub and their split by mechanism), not through the sources, where a current is quantised
* near 0.1 pA by the model's 1 mOhm internal resistances.
* Written by fathom_leak.device from the template decks/device_sweep.sp.
$header
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol

* bias sources: each point sets their values (alter) before its analysis
Vdrain drain 0 dc 0
Vgate gate 0 dc 0

* the device under test: the kit's model, drawn length, one fin
N1 drain gate 0 0 $model L=$length nfin=$nfin

* only the operating-point values read back; the sweep's own scale is saved with them
.save $saved

.control
set num_threads=1
set numdgt=12
* wrdata: one VG column and one column per value, with the values' names in the first line
set wr_singlescale
set wr_vecnames
$points
.endc
.end
