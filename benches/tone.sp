npath_filter tone bench: rate and output swing against the time step
* ----------------------------------------------------------------------
* tone.sp
* One 101 MHz tone through the filter at a chosen step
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
* vdd, vcm and step are defaults for standalone runs. The sign-off command
* appends its own values after the deck, and the last one counts.
.param vdd   = 1.8
.param vcm   = 0.3
.param cload = 100f
.param step  = 20p
.param clock = 2.5n
.param edge  = 50p
.param start = 2n
.param amp   = 50m
.param tone  = 101meg
.csparam maximum_step = {step}

* ----------------------------------------------------------------------
* Supply, clock and input
* ----------------------------------------------------------------------
vsupply vddd  0 pwl(0 0 1n {vdd})
vclock  clk4x 0 pulse(0 {vdd} {start} {edge} {edge} {clock/2-edge} {clock})
vcm     rfcm  0 dc {vcm}
vtone   rfin  rfcm sin(0 {amp} {tone})

* Next stage on rfout, at most 100 fF by the port table
cload rfout 0 {cload}

xdut rfin rfout clk4x vddd 0 0 npath_filter

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* 200 ns from power-up. The swing is read over the last ten periods of
* the tone, so it compares steps, not a settled gain.
.control
set num_threads=1
set numdgt=15

tran $&maximum_step 200n 0 $&maximum_step
rusage time
wrdata tone.txt v(rfout) v(rfin)
.endc

.end
