Design review: cases from the second review of the plan
=======================================================

Cases read from the plan and the specification, each checked against this project with the
shortest run that shows it. Entered here: the cases that held for the plan.

1. The whole-netlist IDDQ gate compares total power, not the VDD-pin current
-----------------------------------------------------------------------------

Holds. Section 4 defines IDDQ as the VDD-pin current, yet the adder row compares total power (VDD
and the primary-input drivers). A run on NAND3xp33 R at -40 C, 0.70 V with every input high shows
the size of it: the input drivers deliver 74% of the cell's power (gate tunnelling), the VDD pin
25%, so an IDDQ budget taken from total power would be four times the pin current there. The
adder is not built yet; its description in signoff/pending carries the rule: predict the VDD-pin
current as well as the power and bound both.

2. Leaving out a cell or corner that misses still fails gates that may not be listed
-------------------------------------------------------------------------------------

Holds as a gap in the plan: the writers and the benches must agree on one list of what is left
out. In this project the state bench judges only the entries a library holds, and a missing
library for a corner fails the bench. No cell or corner misses its bound yet, so no leave-out list
exists; signoff/pending carries the rule (one committed list, matched by name to pending rows,
every accuracy bench gating exactly what is written and printing the listed items' errors).

3. The 0.1% current-balance check is finer than the solver can resolve
-----------------------------------------------------------------------

Holds, and more widely than the case says. Measured on the stacks of NAND3xp33, BUFx8, NOR2xp33,
AOI22xp5, MAJIxp5 and XOR2xp5 in R, L and SL at their 68 training points:

- NOR2xp33 R pull-up, A=B=1, -40 C, 0.70 V: the node between the two off PMOS closes to 6.9e-14 A
  against a largest current of 1.35e-13 A (51%), as the case predicts; the stack dissipates 0.10 pW.
- An all-off three-high NMOS stack at 125 C, 0.77 V closes only to 0.16% of its largest current
  at ngspice's default reltol.
- A node between two conducting PMOS stopped 0.14 mV above VDD with 51 nA circulating at the
  default reltol (fixed in the solver settings, not in the limit: see config/asap7.toml).

The limit is fixed now (fathom_leak/measure.py) as the largest of 0.1% of the sum of the currents'
sizes, a rounding floor (2 ulp(VDD) per 1 mOhm internal resistance at the node: each source or drain
current passes one, and ngspice solves voltages of the circuit's size) and a settling floor ((gm +
gds) of the node's devices times twice reltol * |V| + vntol, the voltage ngspice's stopping test
leaves). Over every stack of the nine cells of this release in R, L and SL at their 68 training
points (38148 node-points, on the build of the commit that added FAx1), every solution kept passes,
the worst at 0.88 of its limit. On the cold PMOS stack the imbalance times the node voltage is
0.05 pW, inside the accuracy bound's 1 pW floor.

Found while fixing it: at such nodes the imbalance is set by the solver, not by the physics. The
project's decks solve each point under a list of solver settings, one at a time, keeping the first
solution that passes (config/asap7.toml, [spice] attempts), among them one with the ground at the
vdd rail, which makes nodes near VDD small numbers and rounds them about 30 times finer.

4. No sign-off row can catch the two planted predictor faults
--------------------------------------------------------------

Holds: Celsius in S(T) and a flipped dVT/dT change only the predictor, which no accuracy row
reads. The device level is not built yet; its entry in signoff/pending carries the rule: a bench
on a synthetic ID-VG set from the paper's worked example with a tight row, at which both faults
are pointed.
