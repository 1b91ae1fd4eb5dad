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

The central cell switch_core has the ports rfin, rfout, lo0 to lo3 (the four
switch gates) and vssa.

## 3. Tools

The project needs the following tools on PATH. The Python packages are
installed by `pip install -e ".[test]"`, which .ci/run does.

| tool          | use                                                   |
|---------------|-------------------------------------------------------|
| signoff       | the project's sign-off (DRC, LVS, extraction, corners) |
| ngspice       | benches and the second simulations of the tests        |
| magic, netgen | called by signoff for extraction and LVS               |
| klayout       | the klayout.db Python module draws every cell          |
| python3       | numpy, scipy, klayout and pytest                       |

The process kits are read from $PDK_ROOT at build time, and nothing of them is
copied into the repository.

## 4. Sign-off

`signoff run signoff/npath_filter_sky130.toml` judges the sky130 build. Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, the list of rows, cells and faults not yet
built or met, which CI prints at the end of every run.

After the sign-off run, `make test` sets the measured bandwidth and loss of
the core rows beside the analysis module's prediction at each corner and load
(`python3 -m npath.compare build/signoff/npath_filter_sky130`), and fails
where they differ by more than 10 % in bandwidth or 0.5 dB in loss.

signoff/crossings_sky130.toml holds the crossings of the corner ranges for
switch_core, with the same core rows. It is run outside CI with
`signoff sim signoff/crossings_sky130.toml core_center core_band --corner ...`.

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
driver edges and the wiring resistance. On IHP no cell is drawn yet, so the
printed sizes are the chosen ones.

## 6. Layout

| path       | content                                               |
|------------|-------------------------------------------------------|
| npath/     | kits, layout primitives, netlists, measurements       |
| benches/   | ngspice decks and their post scripts                  |
| cells/     | generated schematics, per kit                         |
| signoff/   | configurations, locked limits copies, pending list    |
| doc/       | design review table                                   |
| tests/     | pytest tests, cases/ and fixtures/                    |
