npath_filter band bench: bandwidth and rejection around fLO
* ----------------------------------------------------------------------
* band.sp
* Mirror-free multi-tone runs and runs without tones, two loads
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
* sign-off command appends its corner's values after the deck, and the
* last one counts.
.param vdd          = 1.8
.param vcm          = 0.3
.param clock        = 2.5n
.param edge         = 50p
.param start        = 2n
.param amp          = 10m
.param tones        = 1
.param cload        = 1e-18
.param step         = 50p
.param settle       = 400n
.param window       = 1u
.csparam maximum_step = {step}
.csparam run_stop     = {settle+window}

* ----------------------------------------------------------------------
* Supply, clock and input tones
* ----------------------------------------------------------------------
* The tones sit on the 1 MHz grid of benches/core_band.sp, upper offsets
* odd and lower offsets even, so no tone is the mirror of another about
* fLO. The plan is repeated in npath/measure/band.py and a test holds the
* two equal.
vsupply vddd  0    pwl(0 0 1n {vdd})
vclock  clk4x 0    pulse(0 {vdd} {start} {edge} {edge} {clock/2-edge} {clock})
vcm     rfcm  0    dc {vcm}
vflo    t100  rfcm sin(0 {amp*tones} 100meg)
vu1     t101  t100 sin(0 {amp*tones} 101meg)
vu3     t103  t101 sin(0 {amp*tones} 103meg)
vu5     t105  t103 sin(0 {amp*tones} 105meg)
vu7     t107  t105 sin(0 {amp*tones} 107meg)
vu9     t109  t107 sin(0 {amp*tones} 109meg)
vu11    t111  t109 sin(0 {amp*tones} 111meg)
vl2     t98   t111 sin(0 {amp*tones} 98meg)
vl4     t96   t98  sin(0 {amp*tones} 96meg)
vl6     t94   t96  sin(0 {amp*tones} 94meg)
vl8     t92   t94  sin(0 {amp*tones} 92meg)
vl10    t90   t92  sin(0 {amp*tones} 90meg)
vl12    t88   t90  sin(0 {amp*tones} 88meg)
vr40    rfin  t88  sin(0 {amp*tones} 140meg)

* Next stage on rfout, at most 100 fF by the port table
cload rfout 0 {cload}

xdut rfin rfout clk4x vddd 0 0 npath_filter

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* Each load has a run without tones, for the LO leakage at fLO that the
* post script subtracts from the fLO tone, and a tone run. Every run
* starts from power-up in the same way, so the LO takes the same phase in
* each, and the hold capacitors start empty. Both runs settle for 400 ns
* and are measured over the same 1 us, so the start transient cancels in
* the subtraction with the leakage. With the run without tones measured
* over 100 ns at 400 ns, its fLO reading at fast fell from 1.4 to 0.6 mV
* across that window, and the bandwidth read 7.59 MHz where the
* schematic read 6.73 MHz. v(xdut.lo2) is kept so the post script can
* hold the LO to the same phase in every run. The planted faults join lo0
* to lo1 and the drivers of lo0 and lo1, and leave lo2 on a net of its
* own.
.control
set num_threads=1
set numdgt=15

alterparam cload=1e-18
alterparam tones=0
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata band_unloaded_quiet.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam tones=1
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata band_unloaded_tones.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam cload=100f
alterparam tones=0
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata band_loaded_quiet.txt v(rfout) v(rfin) v(xdut.lo2)

alterparam tones=1
reset
tran $&maximum_step $&run_stop 0 $&maximum_step
wrdata band_loaded_tones.txt v(rfout) v(rfin) v(xdut.lo2)
.endc

.end
