# gm/ID tables

The sizing tool reads every device figure from tables of the kit's two hv devices, sg13_hv_nmos and sg13_hv_pmos. There is one table for each section of cornerMOShv (tt, ss, ff, sf, fs) and each of 0, 27 and 85 C, thirty in all, each a MATLAB file in the layout of the gm/ID starter kit, so that pygmid's Lookup reads it. `make` writes them to build/tables/, and they are never committed.

## How a table is made

`python -m sizing tables` (sizing/tables.py) writes one ngspice deck per device, corner and temperature and runs it in its own folder under build/tables/runs/ with one thread. The deck holds one device of each length in parallel, all of one 5 um finger (w=5u, ng=1), with the source grounded and the gate, drain and bulk driven by sources. For each VSB it runs a nested DC sweep of VGS inside VDS and writes the model's operating-point variables with wrdata. For the pmos the gate and drain run negative and the bulk positive, and the table holds magnitudes.

The PSP model's per-um figures depend on the finger width, most for the short nmos in weak inversion, so the width is fixed at 5 um, the middle of the drawn fingers (3 um in the gm1 pair, 10 um in the gm2 pair). The pair comparison below shows what that costs at the first cut's own fingers.

| Axis | Values |
|---|---|
| L (um) | nmos 0.45, pmos 0.4 and 0.45, then 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 5, 7, 10 (the kit's minima, rules Gat.a3 and Gat.a4, to the model's 10 um) |
| VGS (V) | 0 to 3.3 in 25 mV steps, 133 points |
| VDS (V) | 0 to 3.3 in 100 mV steps, 34 points |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.4, 1.8 |

Every field is per um of width, so the struct's W is 1 and FINGER_W records the 5 um finger. TEMP is in kelvin and L in um, as in the starter kit.

| Field | Unit | From the PSP variables |
|---|---|---|
| ID | A/um | ids |
| GM, GMB, GDS | S/um | gm, gmb, gds (the channel's, without the drain junction) |
| CGG | F/um | cgg + cgsol + cgdol + cgbov, the whole gate capacitance |
| CGS, CGD | F/um | cgs + cgsol, cgd + cgdol |
| CDD | F/um | cdd + cjd + cgdol, the drain's capacitance with its junction |
| VT, VDSAT | V | vth, vdss |
| STH | A^2/Hz/um | sid, the thermal noise of the drain current |
| SFL | A^2/Hz/um | sfl, the flicker noise of the drain current at 1 Hz |

The capacitance sums were chosen against the terminal currents of a 1 MHz AC run. doc/gmid_capacitance.py makes that comparison at four biases of each device at tt, and in its run on commit 6dd110d CGG, CGS and CGD matched to within 0.01 %, while CDD read up to 1.6 % low in saturation and 3.6 % low in triode.

A table is written only after its run has ended cleanly. The runner fails on a non-zero exit, on any error line in the log, or when the last sweep's marker is missing, and the reader fails on a short, garbled or misordered sweep and on a sweep whose voltages are not the table's grid. The file is written under a temporary name and renamed, and any earlier table of the same name is deleted before its run starts, so a failed run leaves no table and `make` stops with the ngspice error. tests/test_tables.py plants each of these failures with a stand-in for ngspice.

| Build | Wall time | Per table |
|---|---|---|
| 2 cores (`taskset -c 0,1`, `--jobs 2`) | 253 s | 15 to 21 s |
| 8 cores (`--jobs 8`) | 105 s | 17 to 31 s |

Both builds were runs of `python -m sizing tables` on commit 6dd110d, on the same machine. The thirty tables take 567 MB on disk, 18 to 20 MB each, in compressed single precision.

## Reading a table

`python -m sizing lookup` and sizing/gmid.py read a table through pygmid's Lookup. Capacitances and voltages come from pygmid's look-up, which is linear in L, VDS and VSB. Currents, conductances and noise densities are interpolated by the tool itself, log-linear in log L and in VSB, linear in VDS (log-linear for gds), and then along VGS with a monotone cubic through the grid (on log values for currents). pygmid's linear look-up would read ID up to 264 % high between two VSB points, as the accuracy table below shows. A few entries near VGS = 0 are negative from leakage, and those alone are taken linearly.

`--gm-id` finds the VGS at which gm/ID falls to the given value on the strong-inversion side of its peak, which is the branch a designer means. A value above the peak or below the value at VGS = 3.3 V is an error, as is every point outside the grid and every temperature without a table.

## Checks against a second simulation

tests/test_tables_direct.py compares the tables with direct ngspice runs of one 5 um device. ID comes from the operating point, and gm, gds and the whole gate capacitance from the terminal currents of a 1 MHz AC run. The figures below were added with the tables in 6dd110d, and `build/venv/bin/python -m tests.test_tables_direct` prints them from 8c106eb on.

| Check | Points | Worst difference |
|---|---|---|
| ID, gm, gds, Cgg | one point for each device and corner at 0, 27 or 85 C, three of them between grid points | ID 0.25 %, gm 0.19 %, gds 0.43 %, Cgg 0.03 %, against a limit of 1 % |
| STH | nmos and pmos at tt, L 1 um, in saturation, against `noise` at 1 GHz | 3.1 % and 5.0 % low, against a limit of 6 % |
| SFL | the same points at 1 Hz | 0.0 %, against a limit of 2 % |
| vth | L 2 um at ss, tt and ff, against the extrapolation of the table's ID at VDS = 0.1 V from its steepest point | within 0.15 V, ordered ss > tt > ff |

The noise analysis also counts the thermal noise of the gate and source resistances, which sid leaves out, so the table reads a few percent low. At 2 um the extrapolated threshold of the nmos lies about 0.11 V above the model's vth, which is a difference of definition rather than of the table.

doc/gmid_accuracy.py measures the interpolation between grid points at tt and 27 C. It puts one axis midway between two grid values at a time, at three inversion levels and L of 0.5 and 2 um, and gives the worst difference from a direct run. The last column is pygmid's own linear look-up of ID at the same points. Its output on commit 6dd110d:

| Device | Midway axis | Points | ID (%) | gm (%) | gds (%) | Cgg (%) | ID, pygmid alone (%) |
|---|---|---:|---:|---:|---:|---:|---:|
| nmos | VGS | 6 | 0.01 | 0.01 | 0.07 | 0.00 | 6.4 |
| nmos | VDS, saturation | 6 | 0.03 | 0.03 | 0.09 | 0.00 | 0.03 |
| nmos | VDS, triode (0.15 V) | 6 | 4.1 | 3.3 | 51 | 1.6 | 4.1 |
| nmos | VSB | 10 | 4.1 | 3.1 | 6.5 | 2.2 | 120 |
| nmos | L | 9 | 7.1 | 7.1 | 7.2 | 0.4 | 12.9 |
| pmos | VGS | 6 | 0.01 | 0.01 | 1.4 | 0.03 | 5.0 |
| pmos | VDS, saturation | 6 | 0.00 | 0.00 | 1.9 | 0.00 | 0.00 |
| pmos | VDS, triode (0.15 V) | 6 | 4.3 | 3.4 | 90 | 1.0 | 4.3 |
| pmos | VSB | 8 | 15 | 19 | 19 | 11 | 264 |
| pmos | L | 9 | 1.3 | 1.4 | 39 | 0.03 | 9.8 |

In saturation, on the grid lengths and at VSB grid points, the look-up gives ID, gm and Cgg to a fraction of a percent and gds within 2 %. Between the coarser points it does not. The worst cases are the pmos between VSB = 1.0 and 1.4 V near threshold, the nmos between the same VSB points in moderate inversion, and the nmos between 0.5 and 0.6 um in weak inversion, where the threshold rolls off. Each is a written case in tests/test_tables_direct.py and a listed miss in signoff/pending. The gds of weak-inversion triode falls exponentially with VDS and stays poor at 100 mV steps, and the large gds figures at low current also carry the drain junction's conductance, which the table's channel gds leaves out (a listed miss at 0.23 nA/um, 85 C). Devices should therefore be drawn at grid lengths, and cascodes and followers whose VSB matters are best read at a grid VSB.

## The first cut's pairs

tests/test_pairs.py takes the sizes and mirror ratios of design/vdta_osc.spice and the terminal voltages of the schematic's operating point with every output held at vdd/2 and itune = 3 uA, as the delay bench biases it. It finds each side's VGS from its current per um, reads gm and gmb, and forms the pair's output current per volt on one gate with the other gate and the tail at AC ground. gm1 adds the gain of the source follower in front of the pair, gm / (gm + gmb + gds + gds of its sink), 0.838 from the tables. The figures below are printed by `build/venv/bin/python -m tests.test_pairs`, and the delay bench's are from `signoff sim signoff/vdta_osc.toml delay --schematic --corner tt`, both run on commit 6dd110d.

| Figure | Tables, design currents | Tables, operating-point currents | Delay bench at 4 MHz |
|---|---|---|---|
| gm2 (uS) | 345.1 | 351.5 | 329.2 |
| gm1 (uS) | 9.76 | 10.42 | 10.55 |

gm2 from the design currents (30 uA a side) is 4.8 % above the bench. The tail actually carries 61.5 uA and splits 32.3 to 29.2 uA, because the gate of the x+ side sits on vcm1, 4.6 mV below vo1, so the operating-point currents give 6.8 % above the bench. The tables agree with the model's own gm of the devices within 2.2 % at the 10 um fingers of this pair. The rest is the circuit around the pair. In a 1 kHz AC run of the same bias (printed by the same command), vcm1 follows vo1 by 1.1 %, the tail moves by 0.43 V and the x+ drain by 0.49 V per volt on vo1, which takes current through the pair's own gds, and gm2 is 330.5 uS, so the frequency of the bench accounts for under 0.5 %.

gm1 from the design currents is 7.4 % below the bench, because the gm1 tail carries 3.29 uA in the operating point rather than its mirror ratio's 3 uA. With the operating-point currents the tables give 10.42 uS, 1.2 % below the bench, and each side's gm lies within 0.6 % of the model's for the 3 um fingers and the follower's within 2.3 %. tests/test_pairs.py holds gm2 from the design currents and gm1 from the operating-point currents within 5 % of the bench, and each side's gm within 3 % of the devices'.

## Charts

doc/gmid_plots.py draws both charts from the tables (`make plots`), at 27 C, VDS = 1.65 V and VSB = 0.

![gm/ID against ID/W](gmid_id_w.png)

gm/ID peaks at 28.3 to 28.6 /V for the nmos and 24.8 to 25.8 /V for the pmos over the five corners (printed by the script), and the corners lie close together at a given current density. The peak sits at the low currents where leakage begins to dominate, and the designer's branch is the one to the right of it.

![ft against gm/ID](gmid_ft.png)

At gm/ID = 10 /V and tt, ft is 3.44 GHz for the nmos at 0.5 um and 175 MHz at 2 um, and 874 MHz and 54 MHz for the pmos. The five corners spread each of these by about 5 % (3.35 to 3.52 GHz for the short nmos).
