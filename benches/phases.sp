npath_filter phases bench: gaps at the switch gates and power from vddd
* ----------------------------------------------------------------------
* phases.sp
* LO gaps and vddd power of the filter from power-up
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models and cells for standalone runs
* ----------------------------------------------------------------------
* The sign-off command drops these lines and supplies its own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sky130/switch.spice
.include ../cells/sky130/guard_ring.spice
.include ../cells/sky130/mim_array.spice
.include ../cells/sky130/poly_resistor.spice
.include ../cells/sky130/switch_core.spice
.include ../cells/sky130/phase_generator.spice
.include ../cells/sky130/driver_chain.spice
.include ../cells/sky130/shielded_route.spice
.include ../cells/sky130/mos_decap.spice
.include ../cells/sky130/npath_filter.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
* vdd and vcm are defaults for standalone runs. The sign-off command
* appends its corner's values after the deck, and the last one counts.
.param vdd   = 1.8
.param vcm   = 0.3
.param clock = 2.5n
.param edge  = 50p
.param start = 2n

* ----------------------------------------------------------------------
* Supply, clock and input
* ----------------------------------------------------------------------
* The run starts from power-up, so the counter finds its own way into
* the one-hot cycle. rfin sits at vcm with no tone.
vsupply vddd  0 pwl(0 0 1n {vdd})
vclock  clk4x 0 pulse(0 {vdd} {start} {edge} {edge} {clock/2-edge} {clock})
vinput  rfin  0 dc {vcm}

* ----------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------
xdut rfin rfout clk4x vddd 0 0 npath_filter

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* From any power-up state lo0 rises within four clocks of the first clock
* edge, by about 10 ns, so three whole LO periods end by about 40 ns. Keep
* the step at 5 ps or less, because a 100 ps step read a 38 ps gap as 62 ps.
.control
set num_threads=1
set numdgt=15

tran 5p 45n 0 5p
let supply = -i(vsupply)
wrdata phases.txt v(vddd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) supply
.endc

.end
