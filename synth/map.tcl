# yosys -c synth/map.tcl, with ADDER_RTL, ADDER_TOP, ADDER_LIBERTY, ADDER_DONT_USE and ADDER_OUT set
set top $::env(ADDER_TOP)
set out $::env(ADDER_OUT)

yosys read_verilog $::env(ADDER_RTL)
yosys synth -top $top -flatten

# map onto the library's cells, leaving out those some corner lacks
set avoid {}
foreach cell $::env(ADDER_DONT_USE) {
  lappend avoid -dont_use $cell
}
yosys read_liberty -lib $::env(ADDER_LIBERTY)
yosys abc -liberty $::env(ADDER_LIBERTY) {*}$avoid
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out/stat.txt stat -liberty $::env(ADDER_LIBERTY)
yosys write_verilog -noattr $out/$top.v

# the json from the written netlist, so that both name instances alike
yosys design -reset
yosys read_liberty -lib $::env(ADDER_LIBERTY)
yosys read_verilog $out/$top.v
yosys write_json $out/$top.json
