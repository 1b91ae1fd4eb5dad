# npath_filter

npath_filter is a single-ended 4-path switched-RC bandpass filter centred on
fLO = 100 MHz, with the 400 MHz ring-counter phase generator that drives its
switches. It is delivered on SKY130 (sky130A) and on IHP SG13G2 from one
topology. Every cell is drawn by the Python layout-primitive library `npath`
with klayout.db from a technology table per kit, and the same generator writes
the cell's SPICE netlist.

## 1. Set-up

Two commands, from the repository root:

    make         # builds every layout and netlist and prints the sizing
    make test    # unit tests, the build and the sign-off runs

`make` writes GDS and netlists into build/. The netlists in cells/ are the
generator's output, committed so that LVS has a schematic written apart from
the layout, and `make cells` renews them after a change. It then prints the
sizing of section 5 for each kit.

## 2. Ports

The filter's ports are given in the following table. The load on rfout must
not exceed 100 fF, because charge carried by it from one hold capacitor to the
next adds loss (about 0.34 dB at 100 fF and 1.7 dB at 0.5 pF at the slow corner).

| port   | direction | description                                           |
|--------|-----------|-------------------------------------------------------|
| rfin   | input     | input, into the 1 kohm source resistor, at vcm        |
| rfout  | inout     | filter node, at most 100 fF of load                   |
| clk4x  | input     | 400 MHz clock, 50 % duty                              |
| vddd   | supply    | phase generator and driver supply                     |
| vssd   | ground    | phase generator and driver ground                     |
| vssa   | ground    | signal ground, hold capacitors and guard ring         |

The ports are labelled on metal in the top cell npath_filter: rfin and vssa
on met1 and rfout on met3 where they leave switch_core, clk4x on met2 at the
east end of the clock route, and vddd and vssd on met3 at the east ends of
the supply buses. The gate nets lo0 to lo3 carry labels on their met2 pins
at the core's edge, so a bench can probe them as xdut.lo0 to xdut.lo3.

The central cell switch_core has the ports rfin, rfout, lo0 to lo3 (the four
switch gates) and vssa.

## 3. Tools

The project needs the following tools on PATH. The Python packages are
installed by `pip install -e ".[test]"`, which .ci/run does.

| tool          | use                                                    |
|---------------|--------------------------------------------------------|
| signoff       | the project's sign-off (DRC, LVS, extraction, corners) |
| ngspice       | benches and the second simulations of the tests        |
| magic, netgen | the Magic fallback, and extraction and LVS in signoff  |
| klayout       | the klayout.db Python module draws the cells           |
| iverilog, vvp | the Icarus testbenches of the phase generator model    |
| verilator     | lint of the model, and its d_cosim library (vlnggen)   |
| tclsh         | reads magic/params.tcl back in the tests               |
| python3       | numpy, scipy, klayout and pytest                       |

The process kits are read from $PDK_ROOT at build time, and nothing of them is
copied into the repository.

## 4. Sign-off

`signoff run signoff/npath_filter_sky130.toml` judges the sky130 build and
`signoff run signoff/npath_filter_ihp.toml` the IHP build. Only a last line
of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, the list of rows, cells and faults not yet
built or met, which CI prints at the end of every run.

After each sign-off run, `make test` sets the measured bandwidth and loss of
the core rows beside the analysis module's prediction at each corner and load
(`python3 -m npath.compare build/signoff/npath_filter_sky130`, and the same
for build/signoff/npath_filter_ihp with `--kit ihp-sg13g2`), and fails where
they differ by more than 10 % in bandwidth or 0.5 dB in loss.

The phases bench runs the extracted top cell from power-up, and its rows
hold the gaps between successive phases at the switch gates within 0 to
100 ps (also over 20 mismatch samples at fast and at slow), the 10 to 90 %
rise at the gates within 150 ps and the power from vddd within 2 mW. The
top is extracted with capacitance only, which reads the gaps 2 to 5 ps
wider than RC-extracted drivers and switches give. The bench pg_phases runs
the phase generator with its drivers, routes and switches extracted as the
library cells are, and its rows pg_gap_min and pg_gap_max hold the same gap
limits at tt, slow and fast.

The center and band benches run the extracted top in the same way, from
power-up and driven by its own phase generator, with rfout unloaded and at
100 fF. Their rows hold the bandwidth within 3 to 8 MHz, the loss at fLO
(worst over the tone's phase) within 3 dB and the rejection at fLO + 40 MHz
above 15 dB at tt, slow and fast. Each deck runs both loads and prints each
figure once for each load, unloaded first. The four faults of the
specification are planted by the sign-off command in a copy of the project,
each from a patch in tests/faults, and each must fail its row.

`make prediction-sky130-top` sets the top's bandwidth and loss beside the
model after a sign-off run, at the mean of the least and greatest gap that
the phases bench measured at each corner (`python3 -m npath.compare ...
--top`). It runs outside `make test`, because the band bench's figure at fast
with 100 fF lies 12 % above the model (npath_filter design review findings,
section 8).

signoff/crossings_sky130.toml and signoff/crossings_ihp.toml hold the
crossings of the corner ranges for switch_core, with the same core rows, and
on sky130 the gap rows of pg_phases and of the top's phases bench. They are
run outside CI with
`signoff sim signoff/crossings_sky130.toml core_center core_band --corner ...`.
signoff/studies_sky130.toml runs the tone bench on the extracted top outside
CI, which gives the simulation rate and the swing of a 101 MHz tone at a
chosen maximum step (`--at step=20p`). It also holds the center and band
benches for their long forms (`--at settle=1000n`) and half steps
(`--at step=25p`).

## 5. Sizing

The analysis module predicts the bench figures from the kits' own models.
npath.sfg is the signal flow graph of one switch-resistor-capacitor path
(The FET-R-C circuit: a signal flow graph analysis, section 3), and
npath.filter solves the periodic steady state of the 4-path circuit with ideal
switches in series with their on-resistance. npath.sizing characterises the
source resistor, the hold capacitor and the switch at every corner and
crossing with ngspice, and prints the predicted bandwidth, loss and rejection
with their margins.

The sizing rules are given in the following table.

| quantity         | rule                                                                  |
|------------------|-----------------------------------------------------------------------|
| hold capacitor   | slow and fast bandwidths evenly placed in 3 to 8 MHz on a log scale    |
| switch width     | rejection at least 17 dB at every corner and crossing with a 100 ps gap |

The 2 dB held above the 15 dB row covers what the model leaves out, the
driver edges and the wiring resistance. The printed sizes are those drawn in
cells/sky130 and cells/ihp, beside the centred capacitance and the least
switch width that the rules give.

## 6. Phase generator and drivers

The phase generator divides clk4x by four in a self-starting one-hot ring
counter and gates the flop outputs into four active-low phases, phb0 to phb3.
Each phase feeds its own driver_chain, which inverts it onto one switch gate
(lo0 to lo3). The cell is a double row of sky130_fd_sc_hd cells, 35.8 by
11.87 um, with its own routing on met2 and met3 and layer 81/53 over it, so
its substrate extracts as vssd. Its instances are given in the following table.

| instance               | kit cell | function                                        |
|------------------------|----------|-------------------------------------------------|
| clock                  | clkbuf_4 | clock buffer                                    |
| start                  | nor3_1   | data of flop0, NOR(q0, q1, q2)                  |
| flop0 to flop3         | dfxtp_2  | ring counter                                    |
| feedback0 to feedback3 | buf_1    | q[k] to the next flop and the NOR               |
| gate0 to gate3         | nand2b_4 | phb[k] low while q[k] is high and q[k-1] low    |

Every q[k] drives one feedback buffer and two gate inputs and carries the
same wire, so the four phases see the same load. The ports are given in the
following table.

| port         | direction | description                                  |
|--------------|-----------|----------------------------------------------|
| clk4x        | input     | 400 MHz clock, met2 on the west edge         |
| phb0 to phb3 | output    | active-low phases, met2 on the north edge    |
| vddd, vssd   | supply    | met1 rails                                   |

The gap between lo[k] falling and lo[k+1] rising starts in the gating cell,
whose input inverter delays the start of the next phase by 105 to 109 ps at tt
after extraction, and the driver takes about 76 ps of it back. Its first stage (0.8 um n, 2.2 um p) and
second stage (5.0 um n, 3.0 um p) speed the rising edge at the gate against the
falling one, and its last stage (7.5 um n, 12 um p) has the stronger pull-down.
The gating cell is the 4x nand2b because its input inverter and gate devices
are 0.65 and 1 um wide. With the 0.42 um devices of and2b_1 the gap's mismatch
sigma was 14 to 24 ps at slow, which put 20 samples outside 0 to 100 ps. The
runs behind these figures are listed in doc/design_review.rst, section 4.

rtl/phase_generator.v models the counter and the gating at cycle level.
tests/test_rtl.py runs its Icarus testbench from all 16 start states and
lints it with Verilator. benches/pg_cosim.sp runs the same Verilog through
d_cosim into the transistor-level drivers and switches
(`python3 benches/pg_cosim.py --work build/cosim`). The model's phases carry no
gating gap, so there the drivers alone set the edges and the gates overlap by
60 ps at tt. npath.checks.edges holds a transistor-level run of the
phase generator, drivers and switches to the edge list of the model, in order
and in clock cycle, for every edge of lo0 to lo3 over 16 clock cycles, at tt,
slow and fast (tests/test_edges.py).

## 7. Top cell

npath_filter is drawn on sky130 by npath/layout/npath_filter.py from the
GDS of its blocks, and the same generator writes cells/sky130/npath_filter.spice.
switch_core takes the centre and the north of the cell, with the MIM array
above the switches and the gate pins leaving the guard ring to the south.
Below each gate pin a 40 um shielded_route runs south to its driver_chain,
so the four LO routes are the same cell and the same length. The drivers
are turned 90 degrees with their outputs north, all four in one
orientation, at the 10 um pitch of the switches. The phase generator sits
below the drivers, mirrored so that its clk4x pin faces east, and the clock
arrives on a fifth shielded_route from a clk4x port 40 um east of it.
mos_decap stands east of the drivers. The phase generator and the decap are
therefore the blocks farthest from rfin and rfout.

The blocks are placed as given in the following table. The coordinates are
those of the drawn cell, in um, with switch_core at the origin.

| block           | lower left                         | size (um)      | orientation       |
|-----------------|------------------------------------|----------------|-------------------|
| switch_core     | (0, -23.81)                        | 223.4 x 411.4  | as drawn          |
| shielded_route  | (97.26, -64.18), then every 10 um  | 1.6 x 41.3     | turned 90 degrees |
| driver_chain    | (92.89, -69.45), then every 10 um  | 8.8 x 6.2      | turned 90 degrees |
| phase_generator | (96.56, -84.81)                    | 35.8 x 11.9    | mirrored in x     |
| mos_decap       | (134.67, -75.14)                   | 10.2 x 23.8    | as drawn          |
| clock route     | (132.69, -78.26)                   | 41.3 x 1.6     | as drawn          |

The cell is 223.4 by 473.4 um, and the MIM array alone takes 86,600 um2 of it.

The four phases cross from the generator's north edge to the driver inputs
in a channel of four met3 tracks with met2 risers. The two phases with the
shorter run carry a stub on their track, so every phase wire is the same
length. vddd and vssd run as two met3 buses across the drivers and the
decap, vddd below vssd, and reach the generator's rails through two met2
spines west of the drivers. The LO route shields join the vssd bus at their
driver end, and the clock route shields join it on met4.

vddd and vssd never touch vssa in metal. Layer 81/53 covers the drivers, the
phase generator, the decap and the supply spines, which are the only parts
that tap vssd, and stops 26 um short of the core, so Magic extracts their
substrate as vssd and the guard ring's as vssa. The sign-off command's manual
asks for capacitance-only extraction of such a cell, so the top is extracted
with capacitance only. The resistance of the signal path is carried by the
core rows on the RC-extracted switch_core.

The phases bench runs the extracted top from power-up with rfin held at vcm.
Its rows hold the gaps at the switch gates within 0 to 100 ps at tt, slow
and fast, and over 20 mismatch samples at fast and at slow, the power from
vddd within 2 mW and the rise at the gates within 150 ps.

The center and band benches are cut to the lengths given in the following
table. Every run starts from power-up with the hold capacitors empty, and
the maximum step is 50 ps.

| bench  | runs for each load                     | settling | window | tones                          |
|--------|----------------------------------------|----------|--------|--------------------------------|
| center | 50 mV at fLO, at 0 and at 90 degrees   | 600 ns   | 100 ns | fLO                            |
| band   | 10 mV tones, and a run without tones   | 400 ns   | 1 us   | fLO, +1 to +11 MHz odd, -2 to -12 MHz even, +40 MHz |

The run without tones is measured over the tone run's own window, so the
start transient at fLO cancels when its fLO component is subtracted from
the fLO tone. A 100 ns window after 400 ns read the slow bandwidth with
100 fF as 3.60 MHz where the matched window reads 3.82 MHz. v(xdut.lo2) is
kept in every run, and the post scripts fail unless the LO stands at the
same phase in the runs that they combine.

The top's figures are given in the following table, from the sign-off run
of .ci/run at d545f91.

| corner | load   | bandwidth (MHz) | loss (dB) | rejection (dB) |
|--------|--------|-----------------|-----------|----------------|
| tt     | none   | 4.821           | 1.952     | 21.16          |
| tt     | 100 fF | 4.963           | 2.187     | 21.01          |
| slow   | none   | 3.622           | 1.988     | 20.80          |
| slow   | 100 fF | 3.819           | 2.296     | 20.90          |
| fast   | none   | 6.604           | withdrawn | 20.35          |
| fast   | 100 fF | 6.60 to 6.82    | 2.186     | 19.16          |

The 50 ps maximum step reads the fast figures high, so the fast bandwidth
with 100 fF is the range that the band bench read at 43, 47, 75 and 100 ps,
and the sign-off run's fast unloaded loss is withdrawn (npath_filter design
review findings, sections 4 and 8).

## 8. IHP SG13G2

The IHP cells are drawn by the same generators as the sky130 ones, from
npath/kits/ihp_sg13g2.py. The table keeps IHP's own layer and rule names
(Activ, Metal1, Cnt.a, Mn.b) and maps onto them the roles that the primitives
name, which are spelled as on sky130. IHP has no local interconnect, so the
role li is Metal1, mcon is Via1, met1 to met4 are Metal2 to Metal5 and met5
is TopMetal1. The hold capacitors are cap_cmim between Metal5 and TopMetal1,
reached through Vmim, and their stubs run on TopMetal2. The drawn sizes are
given in the following table.

| cell          | IHP                                                    | sky130                          |
|---------------|--------------------------------------------------------|---------------------------------|
| switch        | sg13_lv_nmos, 6 fingers of 4.7 um, L = 0.13 um         | 6 fingers of 4.7 um, L = 0.15 um |
| mim_array     | 10 units of 32.6 um square per capacitor, 16.0 pF      | 10 units of 28.1 um, 16.0 pF    |
| poly_resistor | 2 rppd segments, w = 2 um, l = 3.585 um, 996.5 ohm     | 2 res_high_po_2p85 segments     |
| driver_chain  | (0.75, 1.9), (4.6, 2.8), (8.1, 9.0) um, n and p        | (0.8, 2.2), (5.0, 3.0), (7.5, 12.0) um |
| mos_decap     | 2 rows of 7 NMOS and 7 PMOS, 4.5 by 1 um, 1.6 pF at tt | the same rows                    |

vddd and vssd must not share the vssa substrate. The study cell supply_split
places three sg13g2_stdcell cells on vddd and vssd in a p-well isolated by
nBuLay (32/0) and an NWell ring, beside a vssa tap, and signoff extracts vssd
there as its own node. The DigiBnd marker (16/0) also keeps the grounds apart
in extraction but not in silicon, and it stays drawable by a parameter.

`make ihp-rules` runs the project's own rule measurement
(`python3 -m npath.checks.ihp_rules FILE.gds ...`) on every IHP cell. It
prints the greatest distance from any point of N+ Activ outside NWell to a
substrate tie (LU.b, 20 um), and the least spacing beside wide lines on
Metal1 to Metal5 and TopMetal2, and fails on a violation or on a file it
cannot read. The kit's deck flags an N+ shape for LU.b only where the whole
shape lies beyond 20 um, which is why the measurement is kept.

## 9. Magic fallback

Each sky130 primitive, and switch_core from them, is also drawn by a Magic
Tcl script in magic/, so the library can be rebuilt where Magic is the only
layout tool. `make magic` runs every script in batch
(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/NAME.tcl`)
and writes build/magic/NAME.mag and NAME.gds. The scripts paint Magic's own
layer types and let Magic write the cut arrays of each contact area.

Every size and rule value the scripts use is read from magic/params.tcl,
which `python3 -m npath.magic` generates from npath/kits/sky130.py and the
drawing constants of the klayout.db cells, so a size is changed in the table
only and `make magic` renews the file. The shared procedures are in
magic/draw.tcl, and the MOS rows of driver_chain and mos_decap in
magic/mos.tcl.

signoff/magic_sky130.toml holds each Magic cell to the netlist in
cells/sky130/ that its klayout.db twin matches, with drc (the KLayout deck and
Magic's full rules), lvs and pex, and runs the core rows at tt on the Magic
switch_core with its RC extraction. The corners are run on the klayout.db
cells.

## 10. Layout

The repository is laid out as follows.

| path       | content                                               |
|------------|-------------------------------------------------------|
| npath/     | kits, layout primitives, netlists, measures, checks   |
| benches/   | ngspice decks and their post scripts                  |
| rtl/       | cycle-level phase generator and its testbenches       |
| cells/     | generated schematics, per kit                         |
| magic/     | Magic Tcl fallback of the sky130 cells                |
| signoff/   | configurations, locked limits copies, pending list    |
| doc/       | design review table                                   |
| tests/     | pytest tests, cases/ and fixtures/                    |
