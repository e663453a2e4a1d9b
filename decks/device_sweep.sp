* fathom-leak: one device alone, ID against VG ($title)
* Source and bulk at 0 V; the gate and drain sources set each point's bias. A PMOS is driven
* mirrored (gate at -VG, drain at -VD), so both polarities are read against the same VG axis.
* Currents are read from the device's own operating point: on BSIM-CMG the terminal currents ideff,
* iseff, igtot, isub and their split by mechanism, not through the sources, where a current is
* quantised near 0.1 pA by the model's 1 mOhm internal resistances. BSIM4 gives no terminal
* currents: they are read through the sources that drive all four terminals.
* Written by fathom_leak.device from the template decks/device_sweep.sp.
$header
.options itl1=$itl1 gmin=$gmin pivtol=$pivtol

* bias sources: each point sets their values (alter) before its analysis
Vdrain drain 0 dc 0
Vgate gate 0 dc 0
$sources

* the device under test: the kit's model at the configured geometry
$device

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
