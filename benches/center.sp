npath_filter center bench: worst-phase loss at fLO
* ----------------------------------------------------------------------
* center.sp
* Tone at fLO in quadrature on the filter, two loads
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
* vdd, vcm, step, settle and window are defaults for standalone runs. The
* sign-off command appends its corner's values after the deck, and the last
* one counts.
.param vdd    = 1.8
.param vcm    = 0.3
.param clock  = 2.5n
.param edge   = 50p
.param start  = 2n
.param amp    = 50m
.param phase  = 0
.param cload  = 1e-18
.param step   = 50p
.param settle = 600n
.param window = 100n
.csparam maximum_step = {step}
.csparam run_stop     = {settle+window}

* ----------------------------------------------------------------------
* Supply, clock and input
* ----------------------------------------------------------------------
* The filter starts from power-up, and its counter finds the one-hot
* cycle by itself. Each run starts the same way, so the LO takes the same
* phase against clk4x in every run. The tone's phase is taken against
* time zero.
vsupply vddd  0    pwl(0 0 1n {vdd})
vclock  clk4x 0    pulse(0 {vdd} {start} {edge} {edge} {clock/2-edge} {clock})
vcm     rfcm  0    dc {vcm}
vflo    rfin  rfcm sin(0 {amp} 100meg 0 0 {phase})

* Next stage on rfout, at most 100 fF by the port table
cload rfout 0 {cload}

xdut rfin rfout clk4x vddd 0 0 npath_filter

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* Unloaded and with 100 fF, each at 0 and 90 degrees. Every run starts
* from power-up with the hold capacitors empty, settles for 600 ns and is
* measured over its last 100 ns. At slow with 100 fF the fLO reading rose
* by 0.9 % from the window at 400 ns to the one at 800 ns, and by 0.2 %
* from the window at 600 ns. v(xdut.lo2) is
* kept so the post script can hold the LO to the same phase in every run.
* The planted faults join lo0 to lo1 and the drivers of lo0 and lo1, and
* leave lo2 on a net of its own.
.control
set num_threads=1
set numdgt=15

alterparam cload=1e-18
alterparam phase=0
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata center_unloaded_0.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam phase=90
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata center_unloaded_90.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam cload=100f
alterparam phase=0
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata center_loaded_0.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam phase=90
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata center_loaded_90.txt v(rfout) v(rfin) v(xdut.lo2)
.endc

.end
