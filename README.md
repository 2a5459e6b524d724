# saffron-phase

saffron-phase is a four-phase sinusoidal excitation source for a duty-cycled lock-in impedance front end, on IHP SG13G2 with sg13_hv devices and one 3.3 V supply. The block, vdta_osc, is the single z-copy VDTA oscillator of Herencsar et al. ("New Compact VM Four-Phase Oscillator Employing Only Single Z-Copy VDTA and All Grounded Passive Elements"), with two grounded capacitors and three grounded resistors. A Python sizing tool will size it from the non-ideal characteristic equation (5) of the paper's section III.

## The oscillator

The ZC-VDTA is two transconductors. gm1 takes the difference of node 1 (v+) and node 2 (v-) and drives z into node 1 and its copy zc into node 3. gm2 takes node 1 and drives x+ into node 2 and x- into node 4. R1 and C1 load node 1, C2 integrates the x+ current at node 2, R2 loads node 3 and R3 node 4. The loop oscillates when gm1 R1 is at least one, at f0 = sqrt(gm1 gm2 / (C1 C2)) / 2 pi, and itune sets gm2 and so tunes f0.

We keep the paper's topology and its characteristic equation (2), but the z copy is made positive. With the paper's negative copy, node 3 sits at 180 + atan(w C1 R1) degrees from node 1, between the phases of nodes 2 and 4, and the four outputs are not in quadrature. With a positive copy, node 3 leads node 1 by atan(k) with k = w C1 R1, which is close to 90 degrees for a large k. k is also the ratio |Vo2| / |Vo1|, so Vo1 is the small output.

| Output | Node | Phase (deg) |
|---|---|---|
| vo1 | 1 (v+, z) | 0 |
| vo2 | 2 (v-, x+) | -90 |
| vo3 | 4 (x-) | -180 |
| vo4 | 3 (zc) | -270 |

The first cut is described in doc/first-cut.md, with its hand calculation and its operating points. It is still the cell that signoff judges, with the open rows of signoff/pending. Its successor, with gm1 as a linear pair under an on-chip amplitude loop, is the hand-written candidate design/vdta_osc_loop.spice, described in doc/amplitude-loop.md with the reasons why it is not signed off yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.3 V +-10 % and ground |
| en | input | high runs the oscillator, low powers it down |
| iref | input | 5 uA bias reference, sunk by the block, opened when en is low |
| itune | input | gm2 bias, 0.2 uA to 12 uA in the first cut, opened when en is low |
| vo1 to vo4 | output | the four phases, each specified with a 50 fF load |

## Building and testing

    make        # build/venv, the gm/ID tables in build/tables, the layout build/gds/vdta_osc.gds and the Verilog-A model build/osdi/zc_vdta.osdi
    make test   # the same, then the Python tests and signoff run signoff/vdta_osc.toml

`make` needs these machine tools on the PATH, and .ci/run stops with a one-line error naming any that is missing:

| Tool | Used for |
|---|---|
| ngspice | the tables, predict and every bench |
| klayout | the layout generator, run in batch mode (`klayout -zz`) |
| openvaf | the Verilog-A model |
| python3 with venv (Debian's python3-venv) | build/venv |
| signoff | the project's sign-off, in `make test` |

The project needs the machine's `signoff` command, which judges the build against the locked specification in signoff/vdta_osc.limits.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason. `make` installs the pinned packages of requirements.txt into build/venv, which the tune bench's post script and the tool use, and .ci/run installs the Debian packages first and prints signoff/pending at the end.

While designing, `signoff sim signoff/vdta_osc.toml tune --schematic` runs the transient at both ends of the itune range on the schematic. `signoff sim` runs on every core unless given `-j N`, and `-D variant=_loop` runs a bench on the loop candidate design/vdta_osc_loop.spice instead of the first cut, and the tune bench with the candidate's deck benches/tune_loop.sp, whose windows of 300 us cover the loop's settling from enable:

    signoff sim signoff/vdta_osc.toml steady --schematic --corner tt -j 2 -D variant=_loop

Of the other benches, the bench op prints the operating point and the saturation margins, and the bench delay the phase of each transconductor. The bench steady measures the block at 4 MHz (phase steps, THD at Vo1, the Vo1 amplitude) at each corner and in the 30 mismatch samples at tt. It runs predict on its own netlist, finds itune for 4 MHz, and starts a transient of 30 us from the amplitude loop's predicted state with .ic and without uic, with at most one correction probe, and the samples reuse the typical prediction, which build/steady caches. The first cut has no loop, so on it the bench prints nan.

## Sizing tool

The tool is the package sizing/, run as `build/venv/bin/python -m sizing STEP`; `python -m sizing --help` lists the steps. Its first step, `tables`, sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at every section of cornerMOShv (tt, ss, ff, sf, fs) and at 0, 27 and 85 C, and writes thirty tables in the layout of the gm/ID starter kit, which pygmid's Lookup reads. `make` runs it with one ngspice run per table and as many at a time as the machine has cores. doc/gmid.md describes the grid and the accuracy of the look-up.

    build/venv/bin/python -m sizing lookup sg13_hv_nmos --corner tt --temp 27 --l 0.5u --vgs 0.8 --vds 1.65
    build/venv/bin/python -m sizing lookup sg13_hv_pmos --corner ss --temp 85 --l 2u --gm-id 15 --vds 1.0 --vsb 0

`lookup` prints `id_w_ua_per_um`, `gm_id_per_v`, `gm_gds`, `ft_mhz`, `cgg_ff_per_um` and `vth_v`, and with `--gm-id` in place of `--vgs` also `vgs_v`. L takes SPICE suffixes. For the pmos every voltage and current is a magnitude, so `--vgs 0.8` means a gate 0.8 V below the source. A point outside the grid, a temperature without a table, an unknown device or corner is an error with exit status 2, never an extrapolation.

The step `predict` takes any netlist that holds vdta_osc with the cell's ports (the schematic, the extracted netlist of a signoff run, or the behavioural view in veriloga/) and predicts the oscillator over the itune range at a corner of the specification:

    build/venv/bin/python -m sizing predict design/vdta_osc.spice --corner slow --temp 85 --itune 0.2u,1u,3u,12u
    build/venv/bin/python -m sizing predict veriloga/vdta_osc_model.spice --osdi build/osdi/zc_vdta.osdi --corner tt --itune 3u

It reads the corner's process, supply, resistor and capacitor sections from signoff/vdta_osc.limits.toml, measures the port admittances and the large-signal gm1 of the netlist in ngspice, and writes CSV on standard output with one row for each itune: f0, the Vo2 amplitude, the settled gm1 R1', the growth rate and damping at enable, k, the parameters of equation (5), the four output phases and amplitudes, the DC level of every output and, for a cell with the amplitude loop, its control and detector levels. doc/predictor.md lists every column and explains the method and its accuracy. The tune bench runs it on its own extracted netlist and prints the prediction errors, and the cycle-averaged Vo2 level of each end beside predict's.

The step `size` is the sizer's first form. It runs predict on the loop candidate at every corner at 0 and 85 C and at both ends of the itune range, measures the lead of gm1's input on a copy without the lead capacitors, finds itune for 4 MHz at each corner, and writes design/vdta_osc.sizes.toml:

    build/venv/bin/python -m sizing size design/vdta_osc_loop.spice --jobs 8

It sizes R1 for k = 28 at tt and the lead capacitors for the delay at the top of the range at the slow corner, and copies C1, C2, R2 and R3 from the netlist. It refuses in one line, with exit status 2 and the sizing file left as it was, when the residual delay and C12 at the top of the range leave the joint budget at 8 MHz, when the settled gm1 R1 leaves the loop's range, when the loop could restore the R1 fault, or when k at 4 MHz leaves its phase window. The figures behind a refusal go to build/size/refused.toml. doc/amplitude-loop.md gives the run on the candidate.

pygmid reads the tables and interpolates the capacitances and voltages. Currents, conductances and noise densities are interpolated by the tool on a log scale, because pygmid's linear interpolation reads ID up to 264 % high in weak and moderate inversion between two VSB points of the grid (doc/gmid.md, checks against a second simulation).

## Layout

| Folder | Holds |
|---|---|
| design/ | the hand-written schematic netlist vdta_osc.spice, which LVS compares, and the hand-written candidate vdta_osc_loop.spice with the amplitude loop |
| layout/ | the KLayout Python generator of the whole block |
| benches/ | ngspice decks |
| sizing/ | the Python package: the first-cut hand calculation, the gm/ID tables, the lookup command, the predictor and the sizer |
| veriloga/ | the Verilog-A ZC-VDTA of hybrid matrix (1) with the positive copy, and a behavioural vdta_osc built on it, a view for the tool that is never signed off |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design notes, the gm/ID charts with their script, and the review table design_review.rst |
