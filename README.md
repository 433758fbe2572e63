# ocaline-sizer

ocaline-sizer sizes shunt-feedback transimpedance amplifiers for SKY130 at 1.2 V, tiles them from its own unit cells and netlists them, so that every figure can be proved in ngspice after Magic extraction. The first block is `tia3`, a three-stage self-biased inverter TIA for a 200 fF photodiode and a 100 fF load.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables and every netlist and layout that exists, checks the tables and the layouts, and signs everything off |
| `make test` | runs the Rust and Python tests, then `make` from a clean build folder |
| `make check-model` | compares the small-signal model with its sympy derivation and with ngspice |
| `make size` | sizes every block of `specs/` and prints how each proposal differs from `designs/` |
| `make agreement` | compares the sizer's Z and bandwidth with ngspice `.ac` of each proposal at tt, ss and ff |
| `make check-distortion` | compares the sizer's THD estimate with ngspice `.tran` of four `tia3` sizings at the five locked corners |
| `make bench-search` | times the sizer's search on one grid for a specification the model accepts and for one it cannot meet, and prints the ratio |
| `make check-rf-string` | compares the R_F string of `tia3`, with and without its temperature correction, and its MIM with the kit's formulas by hand, in the schematic and in Magic's extraction |
| `make check-rf-noise` | compares the body noise that the noise bench adds, run alone, with the kit's formulas by hand at 85 C and -40 C |
| `make check-bench-rf` | compares R_F as the ac bench reads it at tt, with and without its temperature correction, with the string by hand |
| `make check-bench-z` | compares the ac bench's transimpedance at tt with the model's Z0 of the committed design |
| `make check-photodiode` | compares the junction capacitance at 0.6 V of reverse bias of the default photodiode and of the single-finger tile with the kit's model by hand, in the schematic and in Magic's extraction |
| `make study-photodiode-wiring` | prints how much the anode's wiring adds to the junction on the default tile at six finger lengths, at tt |
| `make mc500` | runs the mismatch rows of `tia3` over 500 fixed-seed samples at tt and writes `doc/mc500.md`, outside `make` and CI |
| `make symbol-check` | netlists the xschem testbench of `tia3` and compares its `.ac` on the extracted block with the ac bench |
| `make veriloga`, `make check-veriloga` | compile the Verilog-A model of `tia3` and compare it with the extracted block at tt |
| `make datasheet` | writes the datasheet of `tia3` from the sign-off run under `build/datasheet/` and fails where it differs from `doc/tia3.md` (`make datasheet-update` writes `doc/`) |
| `make photodiode` | draws the photodiode tiles alone and merges them into `build/gds/photodiode.gds` |
| `make lef` | writes the LEF abstract of every cell that the tiler draws |

`make` and `make test` first install what is missing (`scripts/install_deps.sh`), then build the Rust binary in release mode.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| Rust (cargo) | the `ocaline-sizer` binary |
| KLayout's Python module, in `$PYTHON_EXE` | `scripts/merge_gds.py` and `checks/layout_rules.py` |
| sympy 1.14.0, in `$PYTHON_EXE` | `checks/derive_tia.py` |
| matplotlib 3.10.8, in `$PYTHON_EXE` | the plots of `doc/tia3.md` (`scripts/datasheet.py`) |
| ngspice, Magic, Netgen | called by `signoff`, and ngspice by our own checks |
| xschem | `make symbol-check` netlists `xschem/tia3_tb.sch` |
| openvaf | `make veriloga` compiles `veriloga/tia3.va` |

Only a last line of `SIGNOFF PASS` from `signoff run` means a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make` prints.

## gm/ID tables

The sizer reads its transistors from tables that ngspice builds from the kit's models. `make tables` runs `benches/gmid/sweep.sp` once for each corner of `signoff/tia_crossings.toml`, which includes the five locked corners and adds the seven crossings, so 12 runs in all, side by side over the cores and one ngspice thread each. `ocaline-sizer table CORNER` writes the run's model includes (the same files of the kit's combined library that signoff loads for that corner) and one instance for each tabled length of each device into `build/tables/run/CORNER/`, runs the deck there, and writes `build/tables/DEVICE_CORNER.csv`. Each run loads the models once, sweeps every device in nested `.dc` sweeps and then runs the noise analyses below. On a clean clone under `taskset -c 0,1`, `make tables` took 27 s on two cores at commit 086091b and 181 s at commit 81c3f20, which tables more lengths, VDS values and noise runs.

| device | L (um) | VGS (V) | VDS (V) | finger width | rows | size |
|---|---|---|---|---|---|---|
| `nfet_01v8_lvt` | 19 lengths, 0.35 to 2 | 0 to 1.275 | 0.005 to 1.275 | 2 um | 82,004 | 12 MB |
| `pfet_01v8_lvt` | 25 lengths, 0.35 to 2 | 0 to 1.275 | 0.005 to 1.275 | 4 um | 107,900 | 16 MB |
| `nfet_03v3_nvt` | 12 lengths, 0.5 to 0.9 | 0 to 3.3 | 0.005 to 3.3 | 2 um | 236,208 | 36 MB |

VGS steps by 25 mV. VDS steps by 5 mV up to 0.2 V (0.1 V for `nfet_03v3_nvt`) and by 25 mV above, because near zero the charges move within a few kT/q. For the PMOS both are VSG and VSD. At VDS = 0 the drain current vanishes and gds/ID has no value, so VDS starts at 5 mV. The kit models `nfet_03v3_nvt` only for L from 0.5 to 0.908 um, so its table stops at 0.9 um. Each instance carries the junction that one finger owns in the tiler's arrays, half of each contacted region between two gates: with the 0.28 um region of licon.1 and licon.11, AD = AS = 0.14 w um2 and PD = PS = w + 0.28 um. The finger widths are `table_w` in `tech/sky130.toml`, where `nfet_03v3_nvt` is marked as a device the tiler does not draw.

### Tabled lengths

The kit's models are binned in L. Within a bin every parameter is linear in 1/L, but at a bin edge the figures jump by a few percent. So `ocaline-sizer table` reads the bins of each device at its finger width from the kit's model file, and tables each bin in `table_steps` (5) even steps of 1/L, from the bin's lower edge to one 5 nm grid step below its upper edge. Both sides of every edge are then tabled, and no drawable length lies between them. The lookup is linear in 1/L between tabled lengths.

| device | bin edges inside the table (um) | tabled lengths (um) |
|---|---|---|
| `nfet_01v8_lvt` | 0.5, 1, 2 | 0.35 0.37 0.395 0.425 0.455 0.495, 0.5 0.555 0.625 0.715 0.83 0.995, 1 1.11 1.25 1.425 1.665 1.995, 2 |
| `pfet_01v8_lvt` | 0.5, 1, 1.5, 2 | 0.35 0.37 0.395 0.425 0.455 0.495, 0.5 0.555 0.625 0.715 0.83 0.995, 1 1.07 1.155 1.25 1.36 1.495, 1.5 1.58 1.665 1.76 1.87 1.995, 2 |
| `nfet_03v3_nvt` | 0.6 | 0.5 0.515 0.535 0.555 0.575 0.595, 0.6 0.645 0.69 0.75 0.82 0.9 |

A scan of every length at 5 nm steps, made in a scratch folder before the length check below was written, found the first tables' six lengths several percent off between them, read linearly in L or in 1/L, and most of all just past the edge at 0.5 um. Four steps a bin still left the PMOS current below 0.1 V of VGS just over 1 % off, so we took five. `make check-lengths` now holds the tables to their limits at every drawable length.

The instance lines give every value as a number. In a run of one finger at L = 0.5 um at ss, the instance written with `w={2}` took the model card of the 0.25 to 0.5 um bin, and the same line with `w=2` that of the 0.5 to 1 um bin (ngspice's `show`). The netlister and Magic's extraction write numbers, so the tables must too.

### Columns and lookup

| column | unit | from the ngspice operating point |
|---|---|---|
| `l_um`, `vgs_v`, `vds_v` | um, V | the grid |
| `id_w_a_per_um` | A/um | id / w |
| `gm_id_per_v`, `gds_id_per_v`, `gmbs_id_per_v` | 1/V | gm, gds and gmbs over id |
| `vdseff_v` | V | vdseff |
| `cgg_f_per_um` | F/um | (cgg + cgso + cgdo + cgbo) / w, everything that the gate sees |
| `cgd_f_per_um` | F/um | (cgdo - cgd) / w |
| `cdd_f_per_um` | F/um | (cdd + cgdo + capbd) / w, with the drain junction |
| `gamma` | | channel thermal noise over 4kT gm |

`ocaline-sizer gmid DEVICE --corner C --l L --vgs V --vds V` prints every figure at one point, and `--points FILE` prints a CSV row for each `L VGS VDS` line of a file. `ocaline-sizer trip DESIGN --corner C` prints each stage's trip point, where the NMOS and PMOS currents (driver and load together) are equal at VIN = VOUT. Between grid points every figure is linear in 1/L, VGS and VDS, except the current density. That is a cubic with the tabled slopes at both ends of each step: along VDS the current itself with gds, and along VGS its logarithm with gm/ID, since it spans decades there. Along 1/L it is geometric. A grid point returns its row exactly, and a point outside the table is refused, never extrapolated. A query between a bin's last length and the next edge (0.4951 to 0.4999 um, say) reads across the jump, but no drawn gate has such a length.

The tabled gm and gds are the model's own, taken inside its source and drain resistances (the kit's rsh with nrs = nrd = 0.14/w). Deep in the linear region the slope of the tabled current is lower. In the tt table that `make tables` wrote in `.ci/run` of commit e204c5d, at L = 0.35 um and 35 mV of VDS, gm/ID reads 1.43 and 1.36 at 1.2 and 1.225 V of VGS, while ln ID rises by 1.32 per V between them. So gm/ID is interpolated linearly, and not taken as the slope of the cubic through ln ID, which would carry that difference into gm/ID.

### Noise coefficient

`gamma` starts from the kit's noise model (BSIM4 tnoiMod = 1), S_id = 4kT (Vdseff / Id) ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2), with rnoia and rnoib read from the kit's model file for beta and theta. In the model both rise with (Vgsteff / EsatL)^2 times tnoia L and tnoib L, but ngspice does not report EsatL, and in an earlier attempt an EsatL taken from vdsat was worse still. So the same corner run also runs `.noise` at 100 MHz at a coarse grid of bias points on the sweep's grid (10 VGS by 7 VDS for the 1.8 V devices and 12 by 8 for the 3.3 V one), with every instance's drain current summed onto one output. At those points the table holds ngspice's coefficient, and between them the formula times the ratio of the two, bilinear in VGS and VDS. In the linear region at high VGS ngspice's noise model gives nan for `nfet_03v3_nvt` (205 of its 1,152 runs at tt in that run's table), and there the formula stands unscaled. Each table's comment lines give that count.

### Second simulations

`make check-tables` (`checks/gmid_compare.py`) compares the tables at tt, ss and ff with a separate ngspice run of single devices at the points of `benches/gmid/points.toml`, and the trip point of `designs/stage.toml` with an `.op` of its schematic with the input tied to the output (`benches/gmid/trip.sp`). The points lie between the grid lines in VGS and VDS, and 12 of the 20 also between tabled lengths: at least one in each length bin of the 1.8 V devices, and one for `nfet_03v3_nvt`. ID/W and gm/ID come from `.op`, the three capacitances from the gate and drain currents of a 10 MHz `.ac`, and the noise coefficient from `.noise` at 100 MHz. These are the worst figures of `make check-tables` in `.ci/run` of commit e204c5d, over the three corners.

| figure | limit | worst at a tabled length | worst between lengths |
|---|---|---|---|
| ID/W | 1 % | +0.02 % | -0.43 % (ss, `nfet_01v8_lvt_l1p8`) |
| gm/ID | 1 % | +0.28 % | +0.30 % (ff, `nfet_01v8_lvt_l1p8`) |
| cgg | 5 % | +1.94 % | +1.11 % (ff, `pfet_01v8_lvt_l0p6_strong`) |
| cgd | 5 % | -1.93 % | -3.12 % (ff, `pfet_01v8_lvt_l0p41`) |
| cdd | 5 % | +0.14 % | +0.31 % (ss, `pfet_01v8_lvt_l0p6_strong`) |
| gamma | 10 % | +7.39 % (ff, `nfet_03v3_nvt`) | +4.88 % (ff, `nfet_01v8_lvt_l1p8`) |

The four strong-inversion points, whose noise coefficient read 39 to 81 % low at tt before the `.noise` scaling (`make check-tables` at commit 510e335), now agree within 0.55 %. The trip point of the feasibility stage reads 669.14 mV from the tables and 669.76 mV from `.op` at tt, 647.21 against 647.89 mV at ss and 689.57 against 690.12 mV at ff, within the 10 mV limit. Two points are listed misses, which print their figures and do not fail the check:

| point | figure | tt | ss | ff | why |
|---|---|---|---|---|---|
| `pfet_01v8_lvt_l0p6_strong` (0.6 um, 0.9125 V, 0.3125 V) | cgd | -6.57 % | -4.98 % | -9.18 % | in the linear region the op's cgdo - cgd reads below the gate current of `.ac`, by the same amount at the tabled L = 0.625 um and on the grid, and at 100 kHz as at 10 MHz |
| `nfet_03v3_nvt_high_vds` (0.5 um, 0.0125 V, 3.2875 V) | gm/ID | +1.00 % | +0.55 % | +2.52 % | gm/ID of the native device bends within one 25 mV step of VGS |

`make check-lengths` (`checks/gmid_lengths.py`) sweeps every length on the 5 nm grid between the tabled ones, 687 in all, at tt, ss and ff, at every VGS halfway between grid lines and at ten VDS values (eleven for the 3.3 V device) between grid lines, from 7.5 mV up. It compares ID/W and gm/ID (1 %) and the three capacitances (5 %) with `ocaline-sizer gmid --points`. In `.ci/run` of commit e204c5d every figure held its limit at all three corners. The worst were ID/W +0.69 % (ff, `pfet_01v8_lvt`, L = 0.59 um), gm/ID +0.57 % (ff, `nfet_01v8_lvt`) and cgd +4.28 % (ff, `pfet_01v8_lvt` at 7.5 mV of VDS). The one listed miss is gm/ID of `nfet_03v3_nvt` below 0.2 V of VGS, where 53 of the 6,072 points miss at tt and 301 at ff, by up to 2.8 %. It misses in the same way at tabled lengths, so it comes from the VGS grid.

## Small-signal model

The sizer predicts each sizing from a linear model before ngspice sees it. `ocaline-sizer model FILE` prints the model of a parameter file, `--json` prints the same figures for other programs, and `--at HZ` (repeatable) adds Z(j omega) at the frequencies given. A file holds a resistor-feedback stage, an inverter chain or both, every value in SI units. The three files in `benches/model/` are the points that `make check-model` compares.

| section | key | meaning |
|---|---|---|
| `[stage]` | `gm`, `r_d`, `r_f`, `c_d`, `c_l` | a common-source stage with load R_D, feedback R_F, C_D at the input and C_L at the output |
| `[chain]` | `r_f`, `c_f` | feedback from the last output to `in` (C_F may be 0) |
| | `c_in`, `c_load` | capacitance from `in` and from `out` to ground |
| | `temperature`, `band` | C, and [f_low, f_high] in Hz for the input-referred noise |
| `[[chain.stage]]` | `gm`, `gds` | transconductance from the node before, and conductance to ground (the diode load's gm included) |
| | `c_out`, `c_miller` | capacitance to ground, and from the node before (optional) |
| | `noise` | channel noise current density over 4kT, the sum of gamma gm over the stage's devices |

The chain needs an odd stage count, from 1 to 9, so that it inverts, and every node needs some capacitance to ground. A bad value is refused with the file and key (`chain.stage[1].c_out`, say).

### Resistor-feedback stage

The stage is the one of the 5 GHz Optical Front End thesis, section 3.2.4. With the photocurrent I flowing into `in`, Z(s) = V(out)/I = -Z0/(s^2/omega_n^2 + s/(Q omega_n) + 1), where

- Z0 = R_D (g_m R_F - 1)/(1 + g_m R_D)
- omega_n^2 = (1 + g_m R_D)/(R_F R_D C_D C_L)
- 1/(Q omega_n) = (R_D C_L + (R_F + R_D) C_D)/(1 + g_m R_D)
- R_in = (R_F + R_D)/(1 + g_m R_D), and R_out = R_D/(1 + g_m R_D) with the input open
- the voltage gain with `in` driven by a voltage source, G = -R_D (g_m R_F - 1)/(R_F + R_D), which equals R_T/R_in with R_T = Z(0) = -Z0

The thesis prints three of these differently. Its output node equation (3.58) divides V(out) by R_D + sC_L, which adds an impedance to an admittance, where V(out) (1/R_D + sC_L) is meant. Its damping term after equation 3.61 is printed upside down, so it has the dimension of a frequency where 1/(Q omega_n) must be a time. It also gives R_T and G without their minus sign. Z0 is kept here as the thesis's magnitude, and `z_dc` carries the sign. The bandwidth, peak and poles follow from omega_n and Q in closed form, and a pole pair damped less than 0.5 is flagged.

### Inverter chain

Node 0 is `in` and node k the output of stage k. Each stage draws gm v(k-1) out of node k, and R_F with C_F closes the loop from the last node. The chain's first estimate is A, the product of the stage gains gm/gds, with f_3dB = (1 + A)/(2 pi R_F C_in). Its figures come from the node matrices G + sC:

- Z(j omega) from a complex solve at each frequency, and Z(0) from G alone
- the closed-loop poles, the roots of det(G + sC), from the characteristic polynomial of -C^-1 G (Faddeev and LeVerrier, scaled to the poles' geometric mean) and Aberth and Ehrlich's root iteration
- the damping ratio -Re(p)/|p| of every pole, and a flag when any is below 0.5 or in the right half-plane
- the bandwidth, where |Z| first falls 3 dB below |Z(0)|, and the peaking, from a search over frequency
- a second-order fit at the dominant pole pair, omega_n^2 = p1 p2 and omega_n/Q = -(p1 + p2). The pair is the two poles of least magnitude, except that a lone real pole below a complex pair leaves the complex pair as the dominant one
- the input-referred noise in A rms, the integral over the band of each source's output density over |Z(j omega)|^2, as ngspice's `inoise_total` has it. R_F adds 4kT/R_F between `in` and `out`, and stage k adds 4kT times its `noise` at node k

A chain of one stage is the resistor-feedback stage, and a Rust test holds the two within 1e-9. In a scratch copy of `benches/model/thesis_stage.toml` with the stage gain raised from 2.2 to 2.4, the model gave 1.63 dB of peaking and 501 MHz, where the plan's estimate from the loop gain alone was 1.9 dB near 500 MHz.

| point (`ocaline-sizer model benches/model/FILE`, commit 2a96e9d) | Z0 (kOhm) | bandwidth (MHz) | peaking (dB) | least damping | input noise (nA) |
|---|---|---|---|---|---|
| `thesis_stage.toml`, three equal stages of gain 2.2 | 20.06 | 407.2 | 0.16 | 0.619 | 12.28 |
| `tia3_cf.toml`, unequal stages, Miller capacitances, C_F = 25 fF, 85 C | 20.41 | 208.3 | 0 | 0.523 | 13.68 |
| `peaking.toml`, three equal stages of gain 3, -40 C | 21.18 | 1046.4 | 4.42 | 0.303 (flagged) | 10.29 |

### Second computations

`make check-model` runs two checks on the files of `benches/model/`.

- `checks/derive_tia.py` writes the stage's node equations again in sympy, derives every expression above, and shows with units the two dimension faults of the thesis. It then compares the stage's figures and poles from `ocaline-sizer model --json` within a relative error of 1e-9, the chain's Z(0) (an exact sympy solve) within 1e-9, and the chain's poles with numpy's eigenvalues of -C^-1 G within 1e-6.
- `checks/model_ac.py` runs ngspice `.ac` of the same linear circuits (VCCS, R and C) and compares |Z| at 1 MHz, at the model's bandwidth and at its peak within 0.1 %, and the greatest |Z| of a fine sweep around the peak with the model's peaking. For each chain it also runs `.noise`, with a noiseless 1/gds on each node and each stage's noise from a resistor whose current a CCCS copies into the node, and compares `inoise_total` with the model's within 1 %. ngspice's decade sweep never reaches the stop frequency, so the last piece of the band runs as a short linear sweep.

| check, in `make check-model` of `.ci/run` at commit ddd8a04 | figures | limit | worst |
|---|---|---|---|
| sympy, stage figures and poles | 10 a file | 1e-9 | 2.5e-16 (`z_dc`, `peaking.toml`) |
| sympy and numpy, chain Z(0) and poles | 6 a file | 1e-9 and 1e-6 | 1.5e-15 (a pole, `tia3_cf.toml`) |
| ngspice `.ac`, \|Z\| and peaking | 36 | 0.1 % | below 5e-7, the printed resolution |
| ngspice `.noise`, input noise | 3 | 1 % | -0.17 % (`tia3_cf.toml`) |

In a scratch run of the same `tia3_cf.toml` deck with 1000 points a decade in place of 100, the noise error fell to -0.018 %, so the rest comes from ngspice's own integration.

Two Rust tests also hold the chain to hand calculations. Z(0) of an equal chain is -(A R_F - 1/g_ds)/(1 + A), and the noise of R_F alone below the poles is 4kT/R_F over the band, times (A g_ds R_F/(A g_ds R_F - 1))^2 because the loop gain is finite. Both agree within 1e-12 and 1e-6.

## Sizer

`ocaline-sizer size SPEC` chooses a block for a source capacitance, a load and a specification. It writes the chosen design in the format of `designs/*.toml` to `build/size/BLOCK.toml`, and to `build/size/BLOCK.json` its predictions and THD estimates at every corner and photocurrent, the source, load and wiring capacitances they assume, and each ngspice figure of the confirmation. It prints Z0, omega_n and Q of the dominant pole pair, the bandwidth, peaking, damping, noise and supply current at each corner, and the worst of each row with the corner and photocurrent that set it. `make size` runs it for every file in `specs/` and prints how each proposal differs from the committed design. `make` never writes `designs/`, so a planted fault in a committed design survives the build.

| exit | meaning |
|---|---|
| 0 | the written point meets every row at every accepted corner, and our own targets |
| 3 | no point meets every row of the specification: the best one is written, and each miss is printed with its row, corner, photocurrent and figure |
| 4 | every row of the specification is met, but the written point misses one of our own targets (the margin, the peaking target or a damping ratio of 0.5), each printed under its own heading |
| 1 | a bad specification, a missing table, or an ngspice run that gave no figure; no design or prediction is written |

`make` tolerates exits 3 and 4 from the sizer. A missing table for any corner of the corner file stops the sizer before it judges anything, so a missing table never looks like an unmet row.

`ocaline-sizer predict SPEC DESIGN` prints the model's figures and THD estimate for a committed design's block, judged as the sizer would judge it against the specification (`--json` for other programs). `ocaline-sizer dut DESIGN --block NAME` prints the block's netlist and the subcircuit `dut` that every sizer bench drives. `dut` repeats the block's chain with a wiring capacitor `{cwire}` on every signal node, as the model has it, and places `rf_correction` across each xhigh_po string. Each bench reads `idc`, `csource`, `cload` and `cwire` from a `params.spice` written from the specification, so no bench types a capacitance. `tests/sized.py` sizes a specification with a 400 fF source, a 150 fF load and 20 fF of wiring, and holds the confirmed THD against a `.tran` that the test wires itself from the netlister's subcircuits, read by ngspice's own `fourier`. In `make check-size` of the fresh-clone `.ci/run` of commit f9ca52e, the sizer confirmed 1.83712 % at tt in the dark, the test's deck read 1.83713 %, and the same deck at 200 fF and 100 fF without wiring read 1.32693 %.

### Specification

| key | meaning |
|---|---|
| `block`, `topology` | the cell name, and `inverter_chain` or `common_source` |
| `nmos`, `pmos` | the tabled devices (no `pmos` for a common-source block) |
| `stages` | a fixed odd stage count, or none and `search.stages` to search |
| `limits` or `[[row]]` | the rows: a signoff limits file, whose `[[spec]]` rows are read as they stand, or rows of the same form written in the spec |
| `corners`, `accept` | every corner the sizer predicts at, and those a point must meet (by default the corners of the limits file) |
| `source_capacitance`, `load_capacitance`, `wiring_capacitance` | F, the wiring on every node |
| `noise_band` | Hz, the band of the noise row |
| `peaking_target`, `margin` | our own peaking target in dB, and the fraction by which every limit is drawn in |
| `[search]` | the grid: `l`, `driver_width` (the driver NMOS in all, um), `finger_tolerance`, `pn_ratio`, `load_ratio`, `rd_segments`, `rd_length`, `rf_segments`, `rf_length`, `cf_side` (0 for none), and `confirm`, the most points run in ngspice |

The sizer predicts transimpedance (`ac.zt_1mhz`), bandwidth (`ac.bw_3db`), peaking (`ac.peaking`), noise (`noise.in_rms`) and supply current (`op.idd`) from its model. It estimates THD (`thd.thd_pct`) from the tables and confirms it in ngspice, together with ringing (`step.ring`). Mismatch and stretch rows are printed as not judged. Each row is judged at every photocurrent its `at.idc` names.

### Search

For every grid point the sizer solves the operating point at each corner and photocurrent from the gm/ID tables: each stage's output by Newton's method inside a bracket, and the loop by the same method on `in`, where `in` sits idc R_F above `out` and the last stage sinks the photocurrent. It then builds the small-signal chain of the model from the tabled gm, gds and capacitances at each device's own bias, with the drawn junctions that the tables carry, the wiring capacitance on every node, and R_F, R_D and C_F from the kit's models at the corner (`src/passives.rs`). R_F is taken at its true value, the body times k(T) plus the heads, since ngspice holds the body at its tnom value. A diode load's gate-drain capacitance is shorted, and its gm counts as conductance.

The tables hold one finger width for each device (2 um for the NMOS, 4 um for the PMOS), and the kit's binned models change with 1/W inside a bin and jump between bins. So the sizer splits each array's total width into fingers within `finger_tolerance` of the tabled width and inside its width bin, even counts first so that the drains lie inside the array. A width that no count fits is left out of the grid, and the sizer names it with its key (`search.driver_width[0] = 1 is left out, ...`), or counts the combinations of width and ratios it leaves out. With fingers anywhere in the grid the model was far less exact: the first sizing of `tia3`, with 0.9 um load fingers, read its stage gain 1.934 at tt where ngspice `.ac` of the schematic read 2.037, and its bandwidth 13.6 % low at ss. The figures come from a walk up from 1 MHz at 40 points a decade, refined by bisection and golden section, and the noise during the search from a 20-point-a-decade integral (the written point uses the model's 200).

A point is accepted when it meets every row at every accepted corner with the margin, its peaking stays under the target, and every closed-loop pole has a damping ratio of at least 0.5. Accepted points are ranked by their worst supply current and then by their margin. A point whose THD estimate misses the THD row by more than 25 %, the limit to which `make check-distortion` holds the estimate, is turned away before any ngspice run. The others are confirmed in ranked order with `benches/size/thd.sp` and `benches/size/step.sp`, each run in its own folder under `build/size/run/` with one thread. THD runs first as a screen, at the accepted corner and photocurrent where the estimate is greatest (ss in the dark for `tia3`), and a point that misses the screen is not run further. THD then runs at the other corners and photocurrents of its row, and the step response at the photocurrent of least damping at each corner. The first point that meets every row is written. The sizer prints each point's verdict and how many ngspice runs and THD screens the confirmation took.

When the model accepts no point, the point whose largest normalised miss is least is written. The first pass stopped each point at the first corner and photocurrent where it missed, and that miss is a floor under the point's largest. So the sizer takes the points in order of that floor and judges each until one of its misses passes the least largest miss found so far. A point whose floor already passes it is not judged again. Ties are judged in full, so the written point is the same as a full second pass would give, whatever the thread count. `tests/sized.py` holds the reports of `tests/cases/size_impossible.toml` (6 points at tt) and `tests/cases/size_unreachable_corners.toml` (153 points at tt, ss and ff, three photocurrents) to the `.report` files beside them, which the binary of commit 7ed5e84 printed with its full second pass. `tests/sizer.rs` holds the order, the ties and the points left unjudged with made-up floors and misses. The written point is confirmed in ngspice when it misses only our own targets, and written without ngspice runs otherwise. A transient row that ngspice did not run is then judged by the THD estimate, or printed as not run in ngspice. The corners outside `accept` (the seven crossings for `tia3`) are predicted and printed, never judged.

`make bench-search` (`scripts/search_benchmark.py`) runs the sizer on `specs/tia3.toml` and on `benches/search/tia3_1pf.toml`, the same grid of 24,912 points for a 1 pF photodiode, which no point serves. It reads each search time from the sizer's own line and prints the time a point of the second over that of the first. Run as `make bench-search JOBS=2` does, pinned to two cores (`taskset -c 2,3`) at commit 6740893, the accepted search took 13.8 s and the unreachable one 13.4 s, a ratio of 0.97. The binary of commit 7ed5e84 took 15.5 s and 119.4 s in the same run, a ratio of 7.70. The bound helps least where many points miss by about as much as the best one, and only the 1 pF case is measured here.

The corner reduction takes the least value of a min row, the greatest of a max row, and for a window the value furthest outside or nearest an edge as a fraction of that edge. A figure that is not a number is worse than any that is. `tests/sizer.rs` holds it with unequal values in both orders for each kind of row.

`specs/tia3.toml` holds the stage count at 3, keeps fingers within 35 % of the tabled width, and draws no limit in (`margin = 0`). The window is narrow. In `make size` of the fresh-clone `.ci/run` of commit f9ca52e (2 cores), the model accepts 17 of its 24,912 points, and the bandwidth row turns away 11,569 of the rest first. THD then decides. The estimate turns away the second, fifth, sixth and seventh points of the ranking, the first, third and fourth miss the THD screen in ngspice, and the eighth meets every row, with 8.2 % to spare on THD. That took 4 THD screens and 18 ngspice runs in all. With 0.5 um segments, in `.ci/run` of commit 124a063, the model accepted 15 points and the seventh was written after 5 screens, and in `.ci/run` of commit 92d8d96, before the estimate, that ranking took 7 screens. With every limit drawn in by 2 % or 5 % the model accepted 8 and 3 points, and every one missed THD at the screen (scratch runs of `ocaline-sizer size` with the margin changed), so the spec keeps the limits as they stand.

### THD estimate

The estimate (`src/sizer/distortion.rs`) is made at every corner and photocurrent of the THD row. The sizer solves the loop's operating point at 64 points over one period of the row's input, 10 uA peak to peak at 10 MHz on the photocurrent, and takes harmonics 1 to 10 of v(out) from their DFT. Those operating points hold the whole DC loop gain, which has already fallen at 10 MHz, so the quasi-static harmonics read low. Harmonic h is therefore raised by sqrt(F(f0) F(h f0)), where F(f) = |1 + T(0)| / |1 + T(j 2 pi f)| and T is the loop gain of the model's chain, taken as its return difference (the determinant of the chain's nodal matrix over the same with the first stage's gm at zero). `tests/distortion.rs` holds the DFT and the THD sum against hand values, and the return difference against a hand loop gain. The report prints the estimate in the `THD % est` column and beside each ngspice figure.

### Sized blocks

| block | design | spec |
|---|---|---|
| `tia3` | 3 stages at L = 0.35 um, drivers 4 fingers of 1.5/4.5 um, loads 2 fingers of 1.35/4.05 um, R_F 7 segments of 0.51 um, C_F 3 x 3 um | `specs/tia3.toml` |
| `cs_stage` | `nfet_01v8_lvt` 2 fingers of 1.5 um at L = 0.35 um, R_D 4 segments and R_F 6 segments of 0.51 um | `specs/cs_stage.toml`, rows of its own at tt, ss and ff |

`make netlist` writes `build/netlist/tia3.spice` and `build/netlist/cs_stage.spice` from them, each complete for ngspice: the arrays, the stages, the R_F string (each xhigh_po segment its own instance, its third terminal on vss) and the MIM with its top plate on `in`. Every finger carries the junction that the tiler draws for it. The tiler draws `tia3` whole (see Layout), and leaves `cs_stage` undrawn.

Both designs in `designs/` are copies of the proposals, and `make size` in `.ci/run` of commit f9ca52e wrote them again exactly. Their segments are 0.51 um, the least that Magic's DRC allows (see Layout). With 0.5 um segments the sizer proposed the same stages, counts and C_F. These are the figures of `tia3` that it printed, the worst over the five locked corners:

| row | worst | where | limit |
|---|---|---|---|
| transimpedance | 15.56 kOhm | ff_hot, dark | 15 to 28 kOhm |
| bandwidth | 153.4 MHz | ss, 10 uA | at least 150 MHz |
| peaking | 0.13 dB | ss_low_rc, 5 uA | at most 2 dB (our target 1.2 dB) |
| input_noise | 20.8 nA | ss_low_rc | at most 50 nA |
| supply_current | 682.5 uA | ff_hot | at most 800 uA |
| thd (ngspice) | 0.918 % | ss, dark | at most 1 % |
| thd (estimate) | 0.907 % | ss, dark | at most 1 % |
| stability (ngspice) | 0 mV | every corner | at most 1 mV |

The longer segments raise R_F by 2.1 %, so the transimpedance gains margin at ff_hot and THD and bandwidth lose some. At tt in the dark the model gives Z0 = 21.48 kOhm, f_n = 668.0 MHz and Q = 0.659 for the dominant pair, 163.4 MHz of bandwidth and 256 uA. The model misses at five crossings, much as the feasibility study found. At slow_cold the bandwidth falls to 59 MHz (10 uA), and in the dark the transimpedance reaches 28.36 kOhm, the peaking 1.92 dB and the damping 0.39. At fast_high_rc the transimpedance reaches 29.63 kOhm (5 uA) and the bandwidth falls to 83 MHz (10 uA). At typical_cold the bandwidth is 94 MHz (10 uA), at fs_typical 142 MHz (dark) and at sf_typical 148 MHz (10 uA). Those rows stay listed under `tia_crossings:`. These are the sizer's figures. The extracted block fails at these crossings too, and it also fails peaking at slow_cold and THD at slow_cold and typical_cold.

### Agreement with ngspice

`make agreement` (`checks/agreement.py`) takes each proposal's block from `ocaline-sizer dut`, runs `benches/size/ac.sp` at tt, ss and ff and at every photocurrent the prediction holds, and compares Z at 1 MHz and the bandwidth with the sizer's figures in `build/size/BLOCK.json`. The bench reads the source, load and wiring capacitances from that file, so both sides see the same 15 fF on every node. Every bench corrects each xhigh_po string to its value at the corner's temperature with `benches/rf_temperature.spice`, which adds the conductance 1/(k R_body + R_heads) - 1/(R_body + R_heads) across it, from the kit's own sheet resistance, tc1 and tc2. The check fails beyond 20 % and prints whether each error is inside our 5 % target.

| block, `make agreement` in `.ci/run` of commit f9ca52e | Z at 1 MHz, largest error | bandwidth, largest error |
|---|---|---|
| `cs_stage` | +0.89 % (ss, dark) | +1.60 % (ss, 5 uA) |
| `tia3` | -0.23 % (tt and ff, dark) | -5.86 % (ss, dark) |

`tia3` misses the 5 % target in bandwidth at ss in the dark, by -5.86 %, and meets it at its eight other points (-4.86 % at ss and 5 uA). This is a listed miss. With 0.5 um segments, `.ci/run` of commit 124a063 read -6.05 % and -5.07 % at the same two points, and before the wiring reached the bench, `.ci/run` of commit 92d8d96 compared the schematic without wiring and read -5.02 %. The sizer reads the bandwidth low at every point, which leaves the error on the safe side.

### R_F at temperature

`benches/rf_temperature.spice` writes k(T) once, as `.func rf_body_factor(t)`, beside the heads' own factor `rf_head_factor(t)`. `rf_correction` is a B source whose conductance evaluates both at ngspice's `temper`, so it follows the `.temp` line of whichever deck includes the file. A deck that signoff runs, which holds the kit and `.temp` but none of our parameters, therefore gets the same correction as the sizer's benches. A bench can print k with `bk k 0 v = rf_body_factor(temper)`. `python3 -m unittest tests.test_rf_temperature` prints k at -40 C and 85 C with high and low resistors and holds it to hand values within 1e-4, which a tc1 of the wrong sign or a dropped tc2 misses by at least 0.0097. It also places the correction across kit strings of one and seven 0.5 um segments at ss and ff and holds v/I at 10 uA to k R_body + R_heads by hand within 1 %. The same decks with the correction's current reversed, or with 1/k in place of k, must miss by more than 1 %. At commit 6480713 the test printed these figures.

| string | corner | k, ngspice and by hand | k R_body + R_heads | corrected | reversed | 1/k |
|---|---|---|---|---|---|---|
| 1 x 0.5 um | ss (85 C, high) | 0.852520, 0.85252 | 3421.2 Ohm | -0.001 % | +38.4 % | +35.0 % |
| 7 x 0.5 um | ss | | 23948.2 Ohm | -0.006 % | +38.4 % | +35.0 % |
| 1 x 0.5 um | ff (-40 C, low) | 1.162208, 1.1622075 | 3402.5 Ohm | -0.002 % | -23.3 % | -24.5 % |
| 7 x 0.5 um | ff | | 23817.6 Ohm | -0.008 % | -23.3 % | -24.5 % |

At 85 C with low resistors k read 0.870520 (0.87052 by hand), and at -40 C with high resistors 1.181708 (1.1817075). With the correction read from `temper`, at commit 6480713 and still with 0.5 um segments, `make size`, `make agreement` and `make check-distortion` printed the figures of `.ci/run` of commit 124a063 unchanged.

`make check-rf-string` (`checks/rf_string.py`) runs the same DC check on `tia3_rf` and `tia3_cf`, first in the schematic (`build/netlist/tia3.spice`) and then in Magic's extraction of the drawn cells (`signoff extract signoff/passives.toml tia3_rf tia3_cf`, which writes `build/extracted/`). The segment count, segment length and MIM sides come from the netlister's `build/netlist/tia3_values.spice`, so they follow the design. At tt it runs `.op` without the correction and holds R to R_body + R_heads by hand within 3 %, which a string without heads fails, because they are 6.4 % of a segment. What the tt run reads beyond its hand figure is the wiring, and at ss and ff the check adds it to k R_body + R_heads and holds the corrected string within 1 %. It also runs `.ac` at 1 MHz on the MIM and holds the current of its bottom plate to the kit's ca (w + dw)(l + dw) within 6 %, because extraction adds the fringe between the plates' met3 and met4 beside capm. A netlist that is missing or does not parse, an unknown subcircuit, ports out of order and a values file without the cell's sizes fail with the file and name. In `.ci/run` of commit f9ca52e it read these figures.

| netlist | tt, no correction | ss, corrected | ff, corrected | C_F at tt |
|---|---|---|---|---|
| schematic | 24,839.6 Ohm, -0.007 % | 24,453.0 Ohm, +0.001 % | 24,325.8 Ohm, -0.001 % | 19.845 fF, 0.000 % |
| extracted | 25,069.8 Ohm, +0.920 % (228 Ohm of wiring) | 24,623.4 Ohm, -0.241 % | 24,631.8 Ohm, +0.308 % | 20.698 fF, +4.299 % |

The hand figures are 24,841.3 Ohm at tt, 24,454.4 Ohm at ss (k = 0.85252) and 24,327.7 Ohm at ff (k = 1.16221) before the wiring, and 19.845 fF for C_F (18 fF of area, 1.8 fF of perimeter and 0.045 fF of corners). The corrected extracted string reads a little under its hand figure at ss and over it at ff, because the correction sits across the wiring too and scales it by about k squared.

### THD estimate against ngspice

`make check-distortion` (`checks/distortion.py`) holds the sizer's THD estimate to `benches/size/thd.sp`. The sizings, corners, photocurrents, spec and limit are read from `benches/distortion/points.toml`. There are four sizings of `tia3`: the committed design, which meets the THD row, and the proposals that `ocaline-sizer size specs/tia3.toml` ranked first, second and fifth in `.ci/run` of commit 124a063, which miss it in ngspice. Their segments have since been lengthened from 0.5 to 0.51 um, as the committed design's were. Each is compared at the five locked corners (tt, ss, ff, ff_hot and ss_low_rc), in the dark and at 5 uA, which gives 40 points.

For each sizing the check takes the estimate from `ocaline-sizer predict SPEC DESIGN --json` and the subcircuit from `ocaline-sizer dut`. The prediction's own source, load and wiring capacitances go into the bench's `params.spice`, so the bench sees exactly what the estimate assumed. Every run has its own folder under `build/distortion/SIZING/` with one ngspice thread, and `--jobs` runs side by side. The check prints each point, the worst error, each sizing's greatest THD by both against the THD row, and how the estimate and ngspice rank the sizings at each point that `order` names.

A point fails when |estimate / ngspice - 1| is beyond the `limit` of the points file (25 %), unless a `[[miss]]` entry lists it with a reason. A point also fails when the estimate and ngspice fall on opposite sides of the THD row and ngspice is further than the limit from it. For example, with the row at 1 %, an estimate of 0.99 % fails against ngspice at 1.26 % although the error is only -21 %. A listed miss never excuses the wrong side of the row. A sizing that cannot be predicted, and a run that prints no `thd_pct` or an unparsed one, fail the check, and the other points still run.

In `make check-distortion` of the fresh-clone `.ci/run` of commit 6740893, every one of the 40 points is inside the limit. The worst error is -19.63 % (`point5` at ff, 5 uA). At ff_hot and ss_low_rc, the two corners added, the worst is +18.36 % (the committed design at ff_hot and 5 uA, 0.0697 % against 0.0589 %), and the estimate reads high at three of the 16 points there. At the other 37 it reads low. Both rank the four sizings in the same order at ss, in the dark and at 5 uA, and both find the committed design under the 1 % row and the three proposals over it.

## Layout

The tiler reads a design file (`designs/*.toml`) and the kit's rules (`tech/sky130.toml`), and draws each cell into its own GDS file under `build/gds/cells/DESIGN/`. `make gds` merges each design's files into `build/gds/DESIGN.gds`.

| cell | contents |
|---|---|
| `nfet_array`, `pfet_array` | nf fingers of `nfet_01v8_lvt` or `pfet_01v8_lvt` with shared source and drain, one dummy finger at each end tied to the ring, inside a guard ring |
| `guard_ring` | a p+ tap ring in the substrate around NMOS, or an n+ tap ring in an n-well around PMOS, contacted all round to met1 |
| `stage` | a self-biased inverter (the driver) and its diode-connected load inverter, four arrays in their rings, with ports `in`, `out`, `vdd` and `vss` |
| `rf_string` | N segments of `sky130_fd_pr__res_xhigh_po_0p35` in series, one dummy segment at each end tied to the ring, inside a p+ guard ring, with ports `a`, `b` and `sub` |
| `cf_mim` | one `sky130_fd_pr__cap_mim_m3_1` of w by l, its top plate on met4 (`top`) and its met3 bottom plate led out to a tab (`bottom`) |
| `photodiode` | N p+ anode fingers (`sky130_fd_pr__diode_pd2nw_05v5`) of w by l, each between two n+ tap fingers at spacing s, in one n-well inside a p+ guard ring, with ports `anode`, `cathode` and `vss` |
| `tia3` | the stages in a row, R_F below them and C_F below R_F, routed on met1 to met4, with ports `in`, `out`, `vdd` and `vss` |

In an array the sources join a met1 bus below the diffusion and the drains a met1 bus above it. The gates are strapped in poly and li above the diffusion, with a met1 pad over each source column. The ports are `d`, `g`, `s` and `b` (the ring), labelled on met1.

`ocaline-sizer netlist` writes the matching schematic, one device for every finger and dummy.

A stage places its NMOS arrays below a routing channel and its PMOS arrays above it, mirrored, so that every gate strap and drain bus faces the channel. The driver's two arrays share one column and the load's share the next, and their gate and drain columns line up. Each gate and drain rises on met2 to one of two met1 tracks in the channel, `out` below and `in` above, which carry the port labels. Every source bus is joined on met1 to its own ring, and the rings of a row are joined along the channel to make the `vss` and `vdd` rails. The two PMOS n-wells are filled into one. The design file gives one gate length for the whole stage and the finger width and count of each array.

```toml
[[stage]]
name = "stage"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 2.0, nf = 4}
driver_p = {w = 4.0, nf = 4}
load_n = {w = 1.75, nf = 2}
load_p = {w = 3.5, nf = 2}
```

The R_F string stands its segments side by side, 0.83 um apart (poly.9), with a dummy segment at each end. Each segment is a poly column with a slotted contact of 0.19 by 2 um (licon.1b and licon.1c) at each end under li and met1, and the body between them under the polyres marker. Neighbouring heads are joined by met1 straps, at the top and the bottom in turn, so the string folds, and every junction between two segments is a met1 strap that a trim switch can reach later. No tap is wired yet. The dummies' heads are tied on met1 to the p+ ring, which is the `sub` port, and the schematic gives them every terminal on `sub`. One urpm, npc and psdm region covers every column, and the psdm is carried out to the ring's own implant, because psd.1 would not allow the gap between them.

The MIM is a capm rectangle of exactly w by l on a met3 bottom plate that encloses it by capm.3. Its top plate is contacted by a via3 array capm.4 inside the plate, under met4, and the bottom plate is led out to a met3 tab on its right. The tab is centred on the plate and then snapped down to the 5 nm grid, because on a side of an odd number of steps (l = 6.325 um, say) its edges would fall off the grid, which the kit's DRC flags as `x.1b : OFFGRID vertex on m3`. The schematic puts the top plate first (c0), as signoff's LVS expects.

```toml
[[resistor_string]]
name = "rf_string"
segments = [1, 32]   # one cell a count, rf_string_seg1 and rf_string_seg32
l = 0.51

[[mim]]
name = "cf_mim_6x6"
w = 6
l = 6
```

The photodiode stands its fingers side by side in one n-well: an n+ tap finger, then an anode and a tap in turn, all of length l, with the gap s between each anode and its two taps. A tap finger is 0.29 um wide, like the guard ring. Each anode is diff of exactly w by l under psdm and under the diode marker (areaid.diode, 81/23), which Magic needs to read p+ in a well as `pdiode` rather than as a transistor's diffusion. The p+ and n+ implants meet halfway across each gap, on the grid. Every finger is contacted at one end only, so the fingers stay free of li and metal for the light. The anodes have a row of licon and mcon at the top, under a met1 bus that is the `anode` port, and the taps have one contact at the bottom, under the `cathode` bus. Each tap also has a licon and li at its top end, under the anode bus but not joined to it, because Magic's nwell.4 check found no tap contact near the top of a 100 um well that was contacted at the bottom only. A p+ ring stands 0.45 um outside the well, where psd.2 keeps its implant from the anodes' own, and is the `vss` port. The schematic is one diode a finger, with the area (w l) and perimeter (2 (w + l)) that the tiler draws.

```toml
[[photodiode]]
name = "photodiode"
fingers = 9
w = 1.0
l = 28.5
s = 1.0
```

A TIA stands its stages in a row, each drawn as above, with the gap between stages that a stage keeps between its own columns. Each stage's `out` track runs on across the channel and steps up to the next stage's `in` track, so the inner nodes stay on met1 inside the channel. The rings of each row are joined along the channel as inside a stage, and the n-wells of the PMOS row are filled into one. A vss strap runs under the NMOS rings and a vdd strap over the PMOS rings, and a ring that stops short of its strap reaches it by a stub. R_F hangs under the vss strap, its own ring on it, and C_F lies under R_F. `in` leaves the first stage's channel to the left and runs down a met2 column to R_F's first head and, through via2 and via3, to C_F's top plate on met4. `out` leaves the last stage's channel to the right, runs down a met2 column and across to R_F's other head, and then down over R_F to C_F's tab, so the two columns never cross. The stages, R_F and C_F are copied into the block's own cell without their labels, and the arrays and rings stay subcells, so the only labels are the block's four ports. In `signoff run signoff/tia.toml` at commit a355754, `tia3` is 31.4 by 23.2 um (729.4 um2), and Magic's RC extraction puts 8.7 fF of wiring on `in`, 14.8 fF on each inner node and 16.3 fF on `out`. These are the sums of the capacitors on each net and its pieces in `build/signoff/tia/netlists/tia3.spice`, a coupling capacitor counted on both of its nets.

Besides `tia3`, the four blocks of `tests/cases/tia_variants.toml` passed DRC and LVS in a scratch `signoff run --only drc,lvs` at commit bd2abb2: three stages at odd grid steps with an even segment count (the block of `tests/cases/odd_grid.toml`), one stage with one segment and a 1 by 1 um C_F, a 48-segment string wider than the row under a 30 by 6.3 um C_F, and five stages without C_F. The first scratch run found three faults that the committed tiler mends: with one segment both heads of R_F share a column, so `out` now goes down its own column, a string wider than the row put the head's via past the end of its wire, and a ring far short of its strap, reached by a stub as wide as the ring, made large metal and broke met1.3a.

A segment must be at least 0.51 um long. Magic reads the contact region of each head 0.08 um into the body and then holds what is left to P+poly.1a (0.35 um) in length as well as width, so a 0.5 um segment fails its DRC. The kit's own generator draws 0.5 um and fails in the same way (Magic's full rules on a `sky130_fd_pr__res_xhigh_po_0p35` of l = 0.5 that the generator wrote). The sizer's `rf_length` is therefore 0.51 um, and at that length `make size` proposed the same sizing of `tia3` as before, with 7 segments.

A TIA's R_F and C_F are also drawn as cells of their own (`tia3_rf`, `tia3_cf`), and so is its stage, so that each can be signed off alone. `ocaline-sizer netlist` writes their schematics to files of their own too, and a file `DESIGN_values.spice` with the segment count and length of every string the sides of every MIM and the finger count, w, l and s of every photodiode as `.param` lines, so that the benches and checks take the sizes from the design.

`designs/stage.toml` holds the feasibility sizing (driver 8/16 um, load 3.5/7 um, L = 0.35 um), and `designs/stage_sweep.toml` three stages at the edges of the domain.

The tiler accepts the following cells, and refuses anything else with an error that names the design file and the key. A width or length off the 5 nm grid is refused, not rounded.

| key | accepted | set by |
|---|---|---|
| `device`, `nmos`, `pmos` | `nfet_01v8_lvt`, `pfet_01v8_lvt`, of the right channel type in a stage | `[device.*]` in `tech/sky130.toml` |
| `w` | 0.42 to 10 um on the 5 nm grid | diff/tap.2 and `tiler.w_max` |
| `l` | 0.35 to 2 um on the 5 nm grid | the device's `l_min` and `tiler.l_max` |
| `nf` | 1 to 32, or a list of counts for an array | the tiler |
| `segments` | 1 to 64, or a list of counts for a string | `resistor.segments_max` |
| `l` of a segment | 0.51 to 10 um on the 5 nm grid | Magic's P+poly.1a on the body, and `resistor.segment_l_max` |
| `w`, `l` of a MIM | 1 to 30 um on the 5 nm grid | capm.1 and `capacitor.side_max` |
| `fingers` of a photodiode | 1 to 64 anode fingers | `photodiode.fingers_max` |
| `w` of a photodiode | 0.25 to 10 um on the 5 nm grid | one licon within licon.5a, and `photodiode.w_max` |
| `l` of a photodiode | 1 to 100 um on the 5 nm grid | `photodiode.l_min` and `photodiode.l_max` |
| `s` of a photodiode | 0.27 to 10 um on the 5 nm grid | diff/tap.3 and `photodiode.s_max` |

Every array in that domain must be DRC-clean. `signoff/fingers.toml` holds a fixed sweep across it: four widths (0.42, 1.005, 5 and 10 um) crossed with four lengths (0.35, 0.685, 1 and 2 um) for both devices at 1, 2 and 32 fingers. It also holds 16 arrays of a random draw that failed DRC in `signoff run --only drc,lvs` at commit 7135820. Those arrays had vertices half a grid step off when L was an odd multiple of 5 nm, and NMOS arrays had gate contacts closer than 0.235 um to the p+ ring (licon.9 + psdm.5a). The same configuration holds three stages: one with a single 0.42 um finger in every array, one at L = 0.685 um with unequal counts and widths in each column, and one at L = 2 um with 10 um fingers and 32 in the driver. Only these sampled arrays and stages are shown clean, so a new width or length far from them is worth one `make signoff` run before it is used.

The MIM's tab once fell off the grid in the same way. We drew 18 MIMs in a scratch configuration, 12 with sides at random over the domain and six with an odd number of steps in l, and ran `signoff run --only drc,lvs,lef` on them. Built without the snap of commit 3e339c0, the tiler failed DRC on all 14 whose l is an odd number of steps, and at commit 7f3a481 all 18 passed DRC, LVS and the lef check. `signoff/passives.toml` holds one such MIM, `cf_mim_odd` of 2.505 by 6.325 um. `cargo test` lays out `tests/cases/odd_grid.toml`, which holds arrays, a stage, strings, MIMs and photodiodes of odd widths, lengths, sides and spacings, and holds every vertex and label of the GDS to the grid. The first 12 of those cells passed DRC, LVS and the lef check in a scratch signoff run of the same commit.

The technology file is held to the grid as well. Every rule must be a whole number of 5 nm steps, and the lengths that the tiler halves to centre a contact, via, pad or label on a column or track must be an even number of steps, or the half would land half a step off the grid. Those are licon.1, licon.1b, ct.1, via.1a, via2.1a and via3.1 among the rules, and `ring_width`, `bus_width`, `gate_pad` and the resistor's `w`. A file that breaks either is refused with the file and the key (`tests/tech.rs` sets each halved length one step odd and two steps even). Other rules may be odd (poly.5 is 11 steps), because the tiler snaps what it halves of them.

The photodiode's domain was drawn at its two corners (`tests/cases/pd_edges.toml`, one finger of 0.25 by 1 um at s = 0.27 um, and 64 fingers of 10 by 100 um at s = 10 um) and with the two odd-grid tiles of `tests/cases/odd_grid.toml`. All four passed DRC, LVS and the lef check in a scratch `signoff run --only drc,lvs,lef` at commit 2ca826d, and the nine tiles of `signoff/photodiode.toml` pass the same checks in every sign-off. Before that commit the 64-finger tile failed Magic's nwell.4 near the top of its well. Only these 13 tiles are shown clean.

`make check-layout` requires every xhigh_po string (poly under polyres, inside urpm) to lie inside a closed p+ tap ring, with a dummy column at each end whose two heads are joined to the ring on li or met1 and which carries no port label. Each photodiode anode (diff under the diode marker and under no poly) must lie inside an nwell and under psdm, and a closed p+ tap ring in the substrate must hold the whole well. A diode marker over no diff or over a transistor's diff fails, and so does an anode only partly under its marker or a diff with neither a gate nor a marker. A file whose only device is a MIM (capm over met3) passes without further checks, but a file with no array, string, MIM or photodiode fails.

`ocaline-sizer lef DESIGN` writes a LEF 5.8 abstract (CLASS BLOCK) of each cell that `layout` draws, taken from the flattened cell. Its SIZE is the bounding box of every shape. Each port label becomes a PIN made of the shapes of the label's metal that hold the label, and of those that touch them on that layer. An array's `g` pin is therefore only its first gate pad, because the other pads join it through li. All other li, met1 to met4 and via shapes go under OBS. The geometry keeps the GDS cell's coordinates, ORIGIN moves the lower-left corner to 0,0, and FOREIGN gives that corner as the offset from the GDS cell's origin. KLayout needs both to place the GDS over the abstract. `vdd` is USE POWER, `vss` and `sub` are USE GROUND, and every other port is USE SIGNAL. That includes an array's `b`, because a PMOS array's ring is its n-well.

Every sign-off configuration lists the abstracts of its cells, so signoff's lef check judges each of them. The abstracts of `tia3`'s stage, R_F and C_F, of the passive cells and of the photodiode tiles are committed under `lef/`, and `signoff/passives.toml` and `signoff/photodiode.toml` compare them with the ones just built, so a stale copy fails. Each file's first line says that `ocaline-sizer lef` wrote it.

| target | writes |
|---|---|
| `make tables` | `build/tables/DEVICE_CORNER.csv` for every tabled device at every corner and crossing |
| `make check-tables` | passes, or names each table figure that differs from its single-device simulation by more than its limit |
| `make check-lengths` | passes, or names each device and figure that misses its limit at some length between the tabled ones |
| `make netlist` | `build/netlist/CELL.spice` |
| `make cells` | `build/gds/cells/DESIGN/CELL.gds`, and `tia3`'s stage, R_F and C_F under `build/gds/cells/tia3/` |
| `make gds` | `build/gds/DESIGN.gds` for `fingers`, `stage`, `stage_sweep`, `passives` and `photodiode` |
| `make lef` | `build/lef/CELL.lef`, the abstract of every cell that `make cells` draws |
| `make check-layout` | passes, or names each array, resistor string or photodiode without a closed guard ring, and each array or string without a dummy at either end, in every merged and every cell file |
| `make signoff` | `build/signoff/NAME/report.json` for `signoff/fingers.toml`, `signoff/passives.toml`, `signoff/photodiode.toml` and `signoff/tia.toml` |

## Testbenches

The benches of `tia3` are plain ngspice decks that signoff runs at each corner of the specification, on the block as Magic extracts it with R and C, and on the schematic with `signoff sim --schematic`. Each deck places `xdut in out vdd vss tia3` with vss at ground, feeds it from `vsupply vdd 0 {vdd}`, and loads `in` with `csource` and `out` with `cload`. signoff supplies vdd, the temperature and idc. The capacitances come from `build/netlist/tia3_params.spice`, which `make netlist` writes with `ocaline-sizer params specs/tia3.toml`, and R_F's segment count and length come from `build/netlist/tia3_values.spice`, so no deck types a value of the design. A measure that fails stops the run with an error, and signoff then voids it.

| bench | deck | analyses | prints |
|---|---|---|---|
| op | `benches/op.sp` | `.op`, with no photocurrent source | `idd` (uA), `vout_dc` (mV) |
| ac | `benches/ac.sp` | two DC sweeps for R_F, then `.ac` from 1 kHz to 10 GHz at 40 points a decade, on a photocurrent of idc | `rf_kohm`, `rf_corrected_kohm` (kOhm), `k`, `zt_1mhz` (kOhm), `bw_3db` (MHz), `peaking` (dB) |
| noise | `benches/noise.sp` | `.noise` at `out` against the input current source, 1 kHz to 150 MHz, no photocurrent | `in_rms` (nA) |
| thd | `benches/thd.sp` | `.tran` of 20 periods of a 10 uA peak-to-peak sine at 10 MHz on a photocurrent of idc, the last 10 resampled on 0.2 ns | `thd_pct` (%) |
| step | `benches/step.sp` | `.tran` with `uic` for 2 us, vdd ramping from 0 in 100 ns, a 0.5 uA step at 1 us, on a photocurrent of idc | `ring` (mV), `step_mv` (mV) |
| compress | `benches/compress.sp` | up to 15 `.tran` runs of a rising 10 MHz sine in the dark, then `.noise` as in the noise bench | `i1db` (uA peak to peak), `in_rms` (nA), `dynamic_range` (dB) |

`bw_3db` is the first fall 3 dB below the value at 1 MHz, and `peaking` the greatest |Z| above 1 MHz over the value at 1 MHz, or 0 when there is none. signoff also prints `z1`, `f3db` and `zmax`, the measures behind them. Every bench that sees R_F places `rf_correction` across `in` and `out`, so R_F sits at its value at the corner's temperature in the transient benches too.

### Distortion

The thd bench runs 20 periods from the operating point and keeps the last 10. It resamples them on the 0.2 ns grid, checks that exactly 5000 points remain, and takes the Fourier sums of harmonics 1 to 10 over that window. `thd_pct` is the root sum of squares of harmonics 2 to 10 over the fundamental. An output with no fundamental (under 1 uV) stops the run rather than print a figure, because a held output once read 298 %. `tests/test_tia_benches.py` feeds the bench stand-in blocks of known harmonics. 1 % of second and 0.5 % of third read 1.11796 % against 1.11803 % by hand, and 1.01 % of second reads 1.00995 %, above the row. A window of the wrong length and a missing block end in errors.

### Start-up and step

The step bench starts every node at 0 with `uic`, ramps the supply in 100 ns, and adds 0.5 uA to the photocurrent at 1 us. `ring` is the output's peak-to-peak from 1.8 to 2 us. The run stops with an error when it ends before 2 us, and when the step lowers the output by less than 1 mV, since a step that never reached the input would leave a quiet loop that passes. `step_mv` is that fall, 0.5 uA times the transimpedance (10.86 mV at tt in the dark, against 0.5 uA x 21.703 kOhm = 10.85 mV). `tests/test_step_bench.py` holds a 2 mV ring to 2 mV, reads 1.05 mV above the row, and fails a run that stops at 1.5 or 1.9 us, a step of 0.9 mV and a missing block.

An `.ac` bench cannot see this loop oscillate. `tests/cases/tia3_light_loads.toml` is `tia3` with its loads cut to 1/2 um (`load_n = {w = 1, nf = 1}`, `load_p = {w = 2, nf = 1}`), as in the first review. On its schematic (`ocaline-sizer netlist tests/cases/tia3_light_loads.toml --out build/scratch/osc/netlist`, then `signoff sim` of the step and ac benches with `--schematic` from a scratch configuration that points at it, at commit 27096df) the step bench read a ring of 795 to 1061 mV at every corner and photocurrent, an oscillation near 672 MHz at tt. The ac bench read 0.02 to 0.89 dB of peaking at tt and passed every ac row there.

### Compression and dynamic range

The compress bench drives a sine at 10 MHz in the dark. Its first run sets the small-signal gain at 5 uA peak to peak. Steps of sqrt(2) from 12.5 uA then run until the gain has fallen 1 dB, and three geometric halvings narrow the last step to 4.4 %. `i1db` is interpolated in dB between the last two steps. Each step runs 10 periods and keeps the last 5 on a 0.5 ns grid, which reads the fundamental within 0.05 % of the thd bench's 20 periods at tt and ss in a quarter of the time. The bench then runs the noise bench's `.noise`, with `rf_noise` and `rf_correction`, and prints `dynamic_range` = 20 log10((i1db / 2 sqrt 2) / in_rms). No 1 dB fall by 400 uA, no fundamental and zero noise each stop the run. A stand-in that clips at 0.25 V on 10 kOhm reads 63.075 uA against 62.977 uA by hand (`tests/test_tia_benches.py`).

### R_F in the ac bench

At DC the gates draw no current and C_F is open, so a 1 uA step on top of idc flows through R_F alone and the change of v(in, out) gives R_F. The ac bench reads it twice in the same run. `rf_kohm` is the string as ngspice holds it, with the body at its 25 C value, and `rf_corrected_kohm` is the same string with `rf_correction` across it. The correction's parameter `scale` (1 unless given) is switched to 0 and back with `alterparam` and `reset`, and the `.ac` sweep runs after the second reading, with the correction on. `k` is the body's temperature factor at the run's temperature.

The correction is computed from the design's segment count and length, not measured, so a string drawn short reads short. In a scratch run of the ss deck with 4 of the 7 segments in the netlist, `rf_kohm` fell from 28.39 to 16.22 kOhm and `zt_1mhz` from 21.22 to 12.78 kOhm.

### Body noise in the noise bench

ngspice gives the xhigh_po body no thermal noise, so the noise bench places `rf_noise` from `benches/rf_temperature.spice` across `in` and `out`, beside `rf_correction`. Inside it a resistor of R_body sits across a 0 V source, and a B source copies that source's current across the string with a gain of sqrt(k) R_body/(k R_body + R_heads). The added current noise is then 4kT k R_body/(k R_body + R_heads)^2 at the circuit's temperature. The heads are plain resistors and keep their own noise. At tt a scratch run of the noise deck without `rf_noise` read 12.0 nA against 15.5 nA with it.

ngspice's decade sweep stops at the last point of its grid below the stop frequency, 149.6 MHz from 1 kHz at 40 points a decade. The deck therefore adds a linear sweep of 11 points from there to 150 MHz and sums both integrals in quadrature.

### Figures of the extracted block

`signoff run signoff/tia.toml` at commit 066f2b2 (8 cores, 279 s) ended SIGNOFF PASS. It met every binding row at the five corners and at the photocurrents that each row names. These are the worst figures of that run.

| row | worst | corner, photocurrent | limit | schematic, worst |
|---|---|---|---|---|
| transimpedance | 15.691 kOhm | ff_hot, dark | 15 to 28 kOhm | 15.606 kOhm |
| bandwidth | 155.99 MHz | ss, 10 uA | at least 150 MHz | 153.91 MHz |
| peaking | 0.294 dB | ss_low_rc, 5 uA | at most 2 dB | 0 dB |
| input_noise | 21.099 nA | ss_low_rc | at most 50 nA | 20.335 nA |
| supply_current | 665.91 uA | ff_hot | at most 800 uA | 679.76 uA |
| thd | 0.925 % | ss, dark | at most 1 % | 0.896 % |
| stability | 0 mV | every point | at most 1 mV | 0 mV |
| transimpedance_mismatch | 19.653 to 23.465 kOhm | tt, dark, 40 samples | 15 to 28 kOhm | 19.92 to 23.22 kOhm |
| supply_current_mismatch | 251.10 uA | tt, 40 samples | at most 800 uA | 255.6 uA |
| output_dc_spread (stretch) | 3.21 mV | tt, sigma of 40 samples | at most 10 mV | 2.76 mV |
| area (stretch) | 729.38 um2 | the drawn block | at most 2500 um2 | |
| compression (stretch) | 38.51 uA, missed | ss | at least 40 uA | 39.21 uA |
| dynamic_range (stretch) | 56.61 dB, missed | ss | at least 60 dB | 57.13 dB |

The schematic column of the rows thd, stability, compression and dynamic_range is from `signoff sim signoff/tia.toml thd step compress --schematic -j 6` at commit 066f2b2. Its thd of 0.8956 % at ss in the dark equals, to the printed digits, a scratch deck of our own that follows the same method on the same schematic. The two stretch rows of the compress bench are missed at ss, and dynamic_range also at tt and ss_low_rc, so they are listed in `signoff/pending` with their worst figures. The THD margin is thin at ss in the dark (0.925 % against 1 %). The extracted block keeps the schematic's other margins. Its wiring raises the bandwidth a little, as the plan's preview with 10 fF a node found, and brings 0.29 dB of peaking at ss_low_rc.

| corner | idd (uA) | in_rms (nA) | zt_1mhz (kOhm), 0 / 5 / 10 uA | bw_3db (MHz), 0 / 5 / 10 uA | peaking (dB), 0 / 5 / 10 uA |
|---|---|---|---|---|---|
| tt | 245.33 | 16.196 | 21.703 / 22.038 / 21.530 | 166.40 / 185.50 / 157.10 | 0 / 0 / 0 |
| ss | 159.79 | 20.119 | 21.349 / 21.605 / 20.920 | 183.48 / 199.79 / 155.99 | 0 / 0 / 0 |
| ff | 348.49 | 12.914 | 21.483 / 21.882 / 21.529 | 164.86 / 187.39 / 166.71 | 0 / 0 / 0 |
| ff_hot | 665.91 | 17.764 | 15.691 / 15.775 / 15.726 | 189.45 / 195.43 / 193.04 | 0 / 0 / 0 |
| ss_low_rc | 159.79 | 21.099 | 16.120 / 16.326 / 16.130 | 317.85 / 339.10 / 316.74 | 0.087 / 0.294 / 0.047 |

| corner | thd_pct (%), 0 / 5 uA | ring (mV), 0 / 5 / 10 uA | step_mv (mV), 0 / 5 / 10 uA | i1db (uA) | dynamic_range (dB) |
|---|---|---|---|---|---|
| tt | 0.7994 / 0.2767 | 0 / 0 / 0 | 10.865 / 11.018 / 10.740 | 41.485 | 59.139 |
| ss | 0.9253 / 0.4279 | 0 / 0 / 0 | 10.689 / 10.797 / 10.431 | 38.508 | 56.608 |
| ff | 0.7653 / 0.2685 | 0 / 0 / 0 | 10.754 / 10.944 / 10.744 | 45.533 | 61.914 |
| ff_hot | 0.3563 / 0.0575 | 0 / 0 / 0 | 7.850 / 7.888 / 7.859 | 53.707 | 60.579 |
| ss_low_rc | 0.6419 / 0.1482 | 0 / 0 / 0 | 8.068 / 8.163 / 8.054 | 50.073 | 58.476 |

A ring of 0 is no skipped figure. The settled output repeats to the last digit over the final 200 ns. The compress bench's `in_rms` equals the noise bench's at every corner.

The same run planted the three faults of the block. `pmos_cut_thd` (`tests/faults/pmos_cut_thd.patch`) cuts the PMOS width of every stage, driver and load, to 40 %, so the self-bias point drops (from 690 to 650 mV at tt on the schematic) and the output swings unevenly about it. It read 2.295 % of THD at ss in the dark, and 4 of the 10 points of the thd row were past 1 %. In a scratch sweep of the schematic with a copy of the thd deck's method (`build/scratch/pmos`, not kept), cuts to 60 %, 40 %, 30 % and 20 % read 1.65, 2.21, 2.63 and 3.36 % at ss in the dark, against 0.90 % uncut. `half_rf_gain` read 7.16 to 9.92 kOhm over the 15 points of the transimpedance row (7.16 kOhm at ff_hot in the dark), about half of the block's own 15.69 to 22.04 kOhm, so the correction of R_F does not hide it. `in_out_short` failed LVS ("the ports in and out are shorted"). signoff will not extract a block whose ports are shorted, so the short's gain cannot be simulated and no spec fault is planted for it.

`make mc500` runs the op and ac benches over 500 mismatch samples at tt (`signoff sim signoff/tia.toml op ac --samples 500 --corner tt --seed 0`), and `scripts/mc500_report.py` writes `doc/mc500.md` from them. At commit 7b0516c every sample held both rows, `zt_1mhz` spread from 19.32 to 24.27 kOhm with a sigma of 0.874 kOhm, and `vout_dc` had a sigma of 3.14 mV. The run took 407 s on 2 cores.

### Figures on the schematic

These are the figures of `signoff sim signoff/tia.toml op --corner tt,ss,ff,ff_hot,ss_low_rc --schematic --samples 0 -j 3`, the same for noise, and the same for ac with `--at idc=0,5u,10u`, at commit c8e6639. Peaking was 0 dB at every corner and photocurrent.

| corner | idd (uA) | vout_dc (mV) | in_rms (nA) | k | rf_kohm | rf_corrected_kohm |
|---|---|---|---|---|---|---|
| tt | 248.51 | 690.26 | 15.496 | 0.99507 | 24.833 | 24.718 |
| ss | 161.23 | 667.57 | 19.294 | 0.85252 | 28.393 | 24.448 |
| ff | 354.89 | 710.62 | 12.337 | 1.1622 | 21.111 | 24.318 |
| ff_hot | 679.76 | 758.35 | 17.006 | 0.87052 | 21.048 | 18.488 |
| ss_low_rc | 161.23 | 667.57 | 20.335 | 0.87052 | 21.049 | 18.489 |

R_F is printed here in the dark. It moves by less than 0.01 % with the photocurrent.

| corner | zt_1mhz (kOhm), 0 / 5 / 10 uA | bw_3db (MHz), 0 / 5 / 10 uA |
|---|---|---|
| tt | 21.533 / 21.854 / 21.358 | 167.58 / 184.95 / 159.08 |
| ss | 21.223 / 21.471 / 20.802 | 177.06 / 191.07 / 153.91 |
| ff | 21.249 / 21.629 / 21.281 | 171.04 / 192.61 / 172.47 |
| ff_hot | 15.606 / 15.687 / 15.648 | 196.49 / 202.40 / 200.58 |
| ss_low_rc | 15.977 / 16.178 / 15.988 | 332.74 / 359.41 / 329.83 |

| row | worst | where | limit | sizer's model |
|---|---|---|---|---|
| transimpedance | 15.606 kOhm | ff_hot, dark | 15 to 28 kOhm | 15.56 kOhm |
| bandwidth | 153.91 MHz | ss, 10 uA | at least 150 MHz | 153.4 MHz |
| peaking | 0 dB | every point | at most 2 dB | 0.13 dB (ss_low_rc, 5 uA) |
| input_noise | 20.335 nA | ss_low_rc | at most 50 nA | 20.8 nA |
| supply_current | 679.76 uA | ff_hot | at most 800 uA | 682.5 uA |

The model's column is the worst that `ocaline-sizer predict specs/tia3.toml designs/tia3.toml` gives at the five corners. The model carries 15 fF of wiring on every node and the schematic none, so the two columns are not the same circuit above a few MHz. In `signoff run signoff/tia.toml -j 3` at commit f6284d7, the 40 mismatch samples at tt read 19.92 to 23.22 kOhm in the dark and 242.5 to 255.6 uA, and `vout_dc` had a sigma of 2.76 mV.

### Second looks

Three checks compare what the benches add and print with figures worked out another way. Each runs in `make` and fails on a missing tool or file, a run that failed and a printout it cannot parse.

| target | compares | limit |
|---|---|---|
| `make check-rf-noise` | `in_rms` of `rf_noise` alone, through the noise bench's own `.control` block, with sqrt(4kT k R_body/(k R_body + R_heads)^2 x band) by hand | 2 % |
| `make check-bench-rf` | `rf_kohm` and `rf_corrected_kohm` at tt in the dark with R_body + R_heads and k R_body + R_heads by hand, the step between them with the hand step, and `k` with its hand value | 2 %, 10 % of the step, 1e-4 |
| `make check-bench-z` | `zt_1mhz` at tt in the dark with Z0 from `ocaline-sizer predict specs/tia3.toml designs/tia3.toml --json` | 3 % |

`checks/rf_noise.py` runs `rf_noise` across a noiseless 1 kOhm load fed by the bench's input source, in a small deck per corner, with the noise bench's `.control` block copied in, so the band's end is checked too. It also refuses a noise bench that does not place `rf_noise` and `rf_correction` from `in` to `out`. k, R_body and R_heads come from the kit's formulas in `checks/rf_string.py`. It prints sqrt(4kT/(k R_F) x band) beside each figure for reference. That form counts the heads as body and reads about 4 % high. The corners are typical_hot and typical_cold (tt models at 85 C and -40 C) and ss, ff_hot, fast_high_rc and ff for high and low resistors at each temperature. Its tests show that twice the current (+100 %) and 1/k in place of k (-12 % at 85 C, +15 % at -40 C) fail. In `make check-rf-noise` at commit f6284d7 it printed these figures.

| corner | temperature (C) | resistors | k | ngspice (nA) | by hand (nA) | error | 4kT/(k R_F) (nA) |
|---|---|---|---|---|---|---|---|
| typical_hot | 85 | typical | 0.86152 | 11.3416 | 11.3416 | -0.0002 % | 11.8008 |
| typical_cold | -40 | typical | 1.17196 | 7.9690 | 7.9690 | -0.0002 % | 8.1517 |
| ss | 85 | high | 0.85252 | 10.6399 | 10.6400 | -0.0010 % | 11.0693 |
| ff_hot | 85 | low | 0.87052 | 12.2224 | 12.2225 | -0.0004 % | 12.7225 |
| fast_high_rc | -40 | high | 1.18171 | 7.4121 | 7.4121 | -0.0001 % | 7.5751 |
| ff | -40 | low | 1.16221 | 8.6623 | 8.6623 | -0.0002 % | 8.8707 |

`checks/bench_rf.py` runs `signoff sim signoff/tia.toml ac --corner tt --at idc=0`, which simulates the extracted block (`--schematic` takes the schematic instead). The extracted string carries about 0.9 % of straps and contacts beyond the hand figure, so R_F is held within 2 %. The correction moves R_F by only 0.46 % at tt, so the step between the two readings is held to its own hand figure within 10 %, which a reversed correction, a missing one or 1/k in place of k misses by 100 % or more. A half string fails all three. On the extracted block, in `checks/bench_rf.py` at commit a355754, `rf_kohm` read 25,109 Ohm against 24,841.3 Ohm by hand (+1.077 %), `rf_corrected_kohm` 24,992 Ohm against 24,726.6 Ohm (+1.073 %), the step -0.4660 % against -0.4618 % (+0.89 % of it) and `k` 0.99507 against 0.995071. On the schematic, at commit f6284d7, `rf_kohm` read 24,833 Ohm (-0.034 %) and `rf_corrected_kohm` 24,718 Ohm (-0.035 %), so the block's straps, columns and contacts add about 1.1 % to R_F. signoff prints five significant figures, which limits the step to about 1 % of itself.

`checks/bench_z.py` takes the model's Z0 at tt in the dark and the bench's `zt_1mhz` from the same signoff run. The model agreed with ngspice `.ac` within 0.3 % at tt (see Agreement with ngspice), and extraction adds about 0.9 % to R_F and so to Z, which leaves about 2 % for the routing inside the 3 % limit. Both figures must be positive. In `checks/bench_z.py` at commit a355754 the extracted block read 21,703.0 Ohm against 21,482.6 Ohm (+1.026 %), and at commit f6284d7 the schematic read 21,533.0 Ohm (+0.235 %). This check cannot see a reversed correction, which moves Z by about 0.9 % at tt. `make check-bench-rf` does.

## Views

### Symbol and testbench

`xschem/tia3.sym` places `tia3` in xschem with its pins in the schematic's order (`in`, `out`, `vdd`, `vss`). It is a primitive, so xschem writes only the instance line and never a subcircuit, because the block's netlist comes from our netlister and from extraction. `xschem/tia3_tb.sch` places it with the supply at `{vdd}`, vss at ground, `{csource}` on `in`, `{cload}` on `out` and an AC current into `in`, and includes `build/netlist/tia3_params.spice`, so the capacitances follow the specification. Open it from `xschem/`, whose `xschemrc` finds the symbol.

`make symbol-check` (`checks/symbol_check.py`) extracts `tia3`, netlists the testbench with xschem in batch mode, simulates it on the extracted block at tt in the dark, and compares |Z| at 1 MHz and the -3 dB bandwidth with the ac bench's figures for the same block (`signoff sim signoff/tia.toml ac --corner tt --at idc=0 --samples 0`). The two are the same circuit, so they must agree within 0.1 % on Z and 0.2 % on the bandwidth, which leaves room for signoff's five printed digits. A deck without `rf_correction` reads Z 0.47 % high and the bandwidth 0.66 % low at tt, and fails (`tests/faults/symbol_check_no_correction.patch`). In `make symbol-check` at commit 612e1b0 the testbench read 21.703 kOhm (+0.002 %) and 166.4 MHz (-0.002 %). Run on copies of the symbol patched with `tests/faults/symbol_in_out_swapped.patch` and `symbol_vdd_vss_swapped.patch` at commit dac4cd5, the check read 0.218 kOhm and 600.7 MHz with `in` and `out` swapped and 31.13 kOhm and 9.46 MHz with `vdd` and `vss` swapped, and failed both, as `tests/test_symbol_check.py` requires. The check refuses a typed-in capacitance or supply, a testbench with no or two `tia3` instances and an extracted block whose ports differ from the schematic's.

### Behavioural model

`veriloga/tia3.va` is a Verilog-A model of `tia3` for system benches that do not need the transistors. It has the block's ports (`in`, `out`, `vdd`, `vss`) and one parameter, the photocurrent `idc` at which it is used (0 to 10 uA). The model senses the current into `in` through 10 Ohm to the input's dark level, and its output follows Z(s) = Z0 / (1 + s/(Q omega_n) + s^2/omega_n^2) about `vout_dc`. It draws `idd` from vdd and adds a white input noise current of in_rms over the noise bench's band. Because the source capacitance draws almost nothing through that low input resistance, the fitted Z(s) holds the effect of the specification's `csource` and `cload`, and the model is valid only at those values.

`veriloga/fit_tia3.py` writes the values into `veriloga/tia3_fit.va`. It fits Z0, omega_n and Q to the extracted block's `.ac` response at tt at 0, 5 and 10 uA by least squares on the complex response up to 1.5 times the -3 dB point, then moves omega_n so that the model's -3 dB point lands on the block's, because the block falls faster past its edge than two poles can. A plain fit put the edge 4 to 7 % low. It takes `idd`, `vout_dc` and `in_rms` from `signoff sim signoff/tia.toml op noise --corner tt --samples 0`. It is run by hand after a change to the design, with the extracted block in place (`signoff extract signoff/tia.toml tia3`, then `$PYTHON_EXE veriloga/fit_tia3.py`). The committed values are from commit dac4cd5.

| idc | Z0 | f_n | Q | omega_n moved | residual, rms of Z0 |
|---|---|---|---|---|---|
| 0 | -21,704 Ohm | 221.45 MHz | 0.559 | +5.23 % | 1.88 % |
| 5 uA | -22,038 Ohm | 233.11 MHz | 0.583 | +6.56 % | 2.45 % |
| 10 uA | -21,531 Ohm | 217.57 MHz | 0.543 | +4.38 % | 1.55 % |

`make veriloga` compiles the model with openvaf to `build/veriloga/tia3.osdi`, which a deck loads with `osdi` in its `.spiceinit` or signoff with `[spice] osdi`. `make check-veriloga` (`checks/veriloga.py`) runs the model and the extracted block side by side in the ac bench's arrangement at tt in the dark. It holds |Z| at 1 MHz within 2 %, the -3 dB bandwidth within 5 % and the sign of Re Z at 1 kHz to the block's, which inverts. In `make check-veriloga` at commit 9a15269 the model read 21.704 kOhm against 21.703 kOhm (+0.003 %) and 166.4 MHz against 166.4 MHz. Its tests (`tests/test_veriloga.py`) plant a model of the wrong sense, one with Z doubled (+100 %) and one with `in` and `out` swapped in the port list, and each fails.

### Datasheet

`doc/tia3.md` is the datasheet of `tia3`, with its ports, supply corners, specification table, area and four plots (`doc/tia3_*.svg`). `scripts/datasheet.py` writes it from the last `make signoff` run of `signoff/tia.toml`. The figures come from `build/signoff/tia/spec/values.csv`, checked against signoff's own `spec/table.md`, and the curves from files that the ac, noise, step and compress benches write into their run folders with `wrdata` (|Z|, the input noise density, the step output, and THD at each amplitude step of the compress bench). The worst figure of a row is the one nearest its limit, and the margin is given in the row's unit and as a share of that limit. A missing or garbled file, a row with no figure and a table that disagrees with `values.csv` each stop the script before it writes anything (`tests/test_datasheet.py`).

`make datasheet` writes a fresh copy under `build/datasheet/` and fails, with a diff, where it differs from `doc/`. The first line, which names the commit and signoff version of the run, is left out of the comparison, and the plots must match byte for byte, so they are drawn with matplotlib 3.10.8, a fixed hash salt and no dates. After a change that moves a figure, `make datasheet-update` writes `doc/` and the change is committed with it. The committed copy is from the run at commit f1a09f3, whose benches write the curves without changing any printed figure (every `name = value` line of a `signoff run signoff/tia.toml -j 2` before and after the change matched).

## Sign-off

`signoff/tia.limits.toml` is an exact copy of the locked specification, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` whenever the lock changes. `signoff/fingers.toml` holds both arrays at every finger count from 1 to 32 (w = 1 um, L = 0.35 um) and the sweep of the tiler's domain, 176 arrays in all, and the three stages of `designs/stage_sweep.toml`, at the five corners of the specification. Its scaling rows take the drain current of the extracted 32-finger array over 32 times that of the one-finger array, at VGS = VDS = vdd/2, and hold it within 0.97 to 1.03.

The worst scaling figures of `make signoff`, with R and C extracted, are these.

| row | worst | corner | range over the five corners |
|---|---|---|---|
| nfet_scaling | 0.9914 | ff_hot | 0.9914 to 0.9979 |
| pfet_scaling | 0.9740 | ff_hot | 0.9740 to 0.9919 |

The PMOS row is the tighter one. On the schematic at ff_hot (`signoff sim signoff/fingers.toml scaling --corner ff_hot --schematic`) it reads 0.9892, because the one-finger array has an odd count, so its right dummy sits on the drain and its leakage adds to the drain current of a single finger. The rest comes from the extracted wiring. A `make signoff` run with `bus_width = 0.8` in `tech/sky130.toml`, which doubles the source and drain buses, moved the extracted figure only from 0.9740 to 0.9746, so we keep 0.4 um.

`signoff/passives.toml` holds the feedback network's cells: `tia3`'s R_F (7 segments of 0.51 um) and C_F (3 by 3 um) from `designs/tia3.toml`, and from `designs/passives.toml` strings of 1 and 32 segments and MIMs of 1 by 1 um (the least that capm.1 allows), 6 by 6 um and 2.505 by 6.325 um (both sides an odd number of grid steps). Each goes through DRC, LVS, RC extraction and the lef check at the five corners of the specification, with rows of our own in `signoff/passives.limits.toml`. `benches/passives/rf_string.sp` drives each string with 10 uA, with `rf_correction` across it, and prints its resistance at the corner's temperature. `benches/passives/cf_mim.sp` drives the top plates at 1 MHz and reads each capacitor from the susceptance of its own bottom plate's current, which leaves out what the top plate couples to ground. In `signoff run signoff/passives.toml` at commit 82aa904, which reads the susceptance, every figure was the same as with the magnitude before it. The bounds are the kit's corner spread by hand, k R_body + R_heads for the strings and ca (w + dw)(l + dw) for the capacitors, widened by 3 % for the wiring that extraction adds to a string and by 5 % for the fringe between a MIM's plates. The rows need no supply, which each row's reason says. In `signoff run signoff/passives.toml` at commit 7f3a481 every row was met.

| row | limit | by hand | extracted, least | extracted, greatest |
|---|---|---|---|---|
| rf_tia3_resistance | 17.9 to 25.5 kOhm | 18.49 to 24.73 kOhm | 18.671 (ff_hot) | 24.953 (tt) |
| rf_one_resistance | 2.56 to 3.64 kOhm | 2.642 to 3.532 kOhm | 2.6676 (ff_hot) | 3.5652 (tt) |
| rf_long_resistance | 82.0 to 116.4 kOhm | 84.55 to 113.04 kOhm | 85.339 (ff_hot) | 114.04 (tt) |
| cf_tia3_capacitance | 15.8 to 24.7 fF | 16.61 to 23.48 fF | 17.466 (ff) | 24.335 (ss) |
| cf_small_capacitance | 1.88 to 3.63 fF | 1.981 to 3.457 fF | 2.0973 (ff) | 3.5726 (ss) |
| cf_large_capacitance | 62.0 to 91.3 fF | 65.26 to 86.97 fF | 68.401 (ff) | 90.111 (ss) |
| cf_odd_capacitance | 27.6 to 42.3 fF | 29.07 to 40.29 fF | 30.551 (ff) | 41.770 (ss) |

The schematic reads the hand figures within 0.01 % (`signoff sim signoff/passives.toml rf_string --schematic` and the same for `cf_mim`, at each corner). Extraction adds 0.9 % to every string, from its contacts and li, and at tt 0.12 fF, 0.85 fF, 1.5 fF and 3.1 fF of plate-to-plate fringe to the 1 by 1, 3 by 3, 2.505 by 6.325 and 6 by 6 um capacitors. The resistance is least at ff_hot and ss_low_rc (low resistors at 85 C, k = 0.871) and greatest at tt, because ss's high sheet resistance is offset by k = 0.853 at 85 C.

The fault `half_rf_lvs` (`tests/faults/half_rf_lvs.patch`) makes the tiler draw half of each string's segments while the netlister keeps them all. signoff merges the series segments and compares their summed length, so LVS fails on `rf_string_seg32` ("L=16.32 in the schematic and L=8.16 in the layout") and on `tia3_rf`. The one-segment string is left whole by the patch. The gain half of the fault comes with `tia3`.

`signoff/photodiode.toml` holds the tiles of `designs/photodiode.toml`. Four of them have rows: `photodiode`, which feeds `tia3` (9 fingers of 1 by 28.5 um at s = 1 um), `photodiode_narrow` at the least width and spacing (16 fingers of 0.25 by 10 um at s = 0.27 um), `photodiode_wide` (4 fingers of 2.505 by 12.345 um at s = 2.005 um, every length an odd number of grid steps) and `photodiode_single` (one finger of 8.865 by 28.455 um at s = 7.905 um). The other five are the default tile at finger lengths of 1.125, 3.2, 5.4, 12 and 60 um, drawn for the wiring study below. All nine go through DRC, LVS, C extraction and the lef check, with `parasitics = "c"` because Magic's resistance extraction can fail on diodes. The rows are our own, in `signoff/photodiode.limits.toml`, at the five corners of the specification. `benches/photodiode/capacitance.sp` drives each anode at 1 MHz with its cathode {vr} above it and reads the junction and the anode's wiring from the susceptance of the anode's current (Im(I)/omega), with cathode and substrate at AC ground as at the TIA's input. The reverse bias reaches the bench as the parameter `vr` of each row (0.6 V, the TIA's input below its supply). The bounds are the model's junction by hand at the corners, widened by 3 % below and by 8 % above for the wiring. `benches/photodiode/dark.sp` reads each anode's current at 1.2 V of reverse bias at ff_hot, with ngspice's gmin set to 1e-18 S, because the default of 1e-12 S alone would carry 1.2 pA a finger. The bound of 1 nA would move the TIA's output by 25 uV through R_F and add 0.22 nA of shot noise over 150 MHz. The figures of `signoff run signoff/photodiode.toml` at commit 82aa904 are these.

| row | limit | tt | ss | ff | ff_hot | ss_low_rc |
|---|---|---|---|---|---|---|
| pd_capacitance | 168.7 to 231.5 fF | 201.06 | 219.42 | 179.00 | 192.68 | 219.42 |
| pd_narrow_capacitance | 44.5 to 59.7 fF | 54.30 | 58.60 | 49.21 | 51.70 | 58.60 |
| pd_wide_capacitance | 71.2 to 98.5 fF | 87.06 | 95.12 | 77.35 | 83.75 | 95.12 |
| pd_single_capacitance | 132.7 to 184.7 fF | 157.34 | 172.79 | 138.66 | 151.46 | 172.79 |
| pd_dark_current | at most 1000 pA | | | | 487.9 | |
| pd_narrow_dark_current | at most 1000 pA | | | | 301.0 | |
| pd_wide_dark_current | at most 1000 pA | | | | 109.4 | |
| pd_single_dark_current | at most 1000 pA | | | | 69.4 | |

The schematic reads the hand figures exactly (`signoff sim signoff/photodiode.toml capacitance --schematic`: 195.98, 50.95, 83.10 and 155.53 fF at tt, 214.35, 55.24, 91.16 and 170.98 fF at ss, 173.93, 45.86, 73.39 and 136.85 fF at ff). Extraction adds 2.6 % to the default tile, 6.6 % to the narrow one, 4.8 % to the wide one and 1.2 % to the single finger at tt, from the anode's li and met1 to the cathode and the substrate. The junction current rises about 1,800 times from 27 to 85 C and hardly depends on the process corner, so ss and ss_low_rc read the same as ff_hot.

`make check-photodiode` (`checks/photodiode.py`) compares the default tile and `photodiode_single` by hand. It reads cj, cjsw, mj, mjsw, pb, php and their temperature terms from the kit's files that the tt header includes, and computes C = cj A / (1 + V/pb)^mj + cjsw P / (1 + V/php)^mjsw at 27 C. ngspice refers the temperature terms to its own tnom of 27 C and not to the model's tref of 30 C, which single diodes at 27 and 85 C show. It then runs a small `.ac` of the schematic and of Magic's extraction (`signoff extract signoff/photodiode.toml photodiode`) and reads the susceptance of the anode's current. The schematic must lie within 1 % and the extraction within 5 %, which a missing finger (-11.1 %), a halved or doubled perimeter (-11.3 % and +22.5 %), a doubled area (+77 %) and swapped area and perimeter coefficients (+71 %) all miss in the check's own tests (`tests/test_photodiode.py`). At commit 82aa904 it printed these figures.

| tile | netlist | C at 0.6 V, tt | by hand | error |
|---|---|---|---|---|
| photodiode | schematic | 195.984 fF | 195.984 fF (151.845 of area, 44.140 of perimeter) | +0.000 % |
| photodiode | extracted | 201.056 fF | 195.984 fF | +2.588 % |
| photodiode_single | schematic | 155.535 fF | 155.535 fF (149.331 of area, 6.204 of perimeter) | +0.000 % |
| photodiode_single | extracted | 157.343 fF | 155.535 fF | +1.162 % |

The limit of 5 % is set for the default tile. The narrow tile's wiring alone is 6.6 %, so the check is not run on it.

Every capacitance that a bench or check reads from a current is the susceptance, Im(I)/omega, with the sign that makes it positive, and never the magnitude. The kit's diode has an internal series resistance (`rs_int`, 600 pOhm), and ngspice's rounding across it can give the anode's current an in-phase part. `photodiode_single` is such a tile. Magic rounds its area to 252.254 um2, where the schematic has 252.253575 um2, and at tt the extracted tile reads 157.343 fF as Im(I)/omega and 9,715.321 fF as |I|/omega. The second figure is from a copy of the check patched with `tests/faults/photodiode_magnitude.patch`, run on `build/extracted/photodiode_single.spice` at commit 82aa904. The tile stays in the sign-off, so a bench that reads the magnitude fails there.

The same rounding hides a real conductance. With 812.08 kOhm from anode to cathode of the default tile's schematic, whose conductance equals the junction's susceptance at 1 MHz, ngspice reads no in-phase current at all while each diode keeps the kit's `rs_int`. It reads the full 1.23 uA once `rs_int` is set to 0, as the kit's own ESD diode sets it. `tests/cases/photodiode_leaky.spice` is that case with `rs_int = 0`: the check reads it at +0.000 %, and the patched copy reads it 41.422 % high and fails (`tests/test_photodiode.py`). The in-phase part of a photodiode's current in ngspice is not a figure to read.

`make study-photodiode-wiring` extracts the default tile at six finger lengths (9 fingers of 1 um at s = 1 um) and runs the check on each with a bound of 100 %, which only a broken extraction misses. At commit 82aa904 it printed these figures at tt.

| l | junction by hand | extracted | wiring |
|---|---|---|---|
| 1.125 um | 9.173 fF | 14.302 fF | +55.9 % |
| 3.2 um | 23.334 fF | 27.827 fF | +19.3 % |
| 5.4 um | 38.347 fF | 42.876 fF | +11.8 % |
| 12 um | 83.386 fF | 88.093 fF | +5.6 % |
| 28.5 um | 195.984 fF | 201.056 fF | +2.6 % |
| 60 um | 410.945 fF | 416.712 fF | +1.4 % |

The wiring adds 4.5 to 5.8 fF at every length, so it is a large share of a short finger's junction and a few percent of a long one's. The source capacitance given to the sizer (the specification's `source_capacitance`) must include it, not only the junction.

The fault `pd_spacing` (`tests/faults/pd_spacing.patch`) makes the tiler draw every gap between an anode and a tap one grid step below diff/tap.3, from the legal s of each tile, while the design reader's own check stays as it is. In the fault's run at commit 946d123 DRC failed on all three tiles, in the kit's KLayout deck (`difftap.3 : min. difftap spacing : 0.27um`, at 18 places on the default tile) and in Magic's full rules (diff/tap.3). That run stops at DRC, so it does not run LVS. A w, s or finger count just past the tiler's domain is refused with the design file and the key, and writes no file (`tests/photodiode.rs`).

`signoff/tia.toml` lists `tia3` with its layout from `build/gds/cells/tia3/`, its schematic from the netlister and its committed abstract `lef/tia3.lef`, which `[[rebuilt]]` compares with the one just built. It goes through DRC, LVS, RC extraction and the lef check, and the op, ac and noise benches run on the extracted block (see Testbenches). The fault `half_rf_gain` applies the patch of `half_rf_lvs` and must fail the transimpedance row, and `in_out_short` (`tests/faults/in_out_short.patch`) joins the `in` and `out` columns on met1 under the block and must fail LVS. It also lists `stage` and `tia3_stage`, the stage that `tia3` repeats at its committed sizing, which go through DRC, LVS, RC extraction and the lef check, and two rows of our own on the extracted stage from `benches/trip.sp`. The bench sweeps the input to find where the output equals it, then holds the input there and takes the gain at 1 kHz. A gain of 2.4 gives the plan's loop 52 degrees of phase margin and 1.9 dB of peaking, and below 1.6 the loop gain of three stages leaves Z under 0.8 R_F, which the low end of R_F cannot carry into the window.

| row | limit | worst | corner | range over the five corners |
|---|---|---|---|---|
| stage_trip_point | 550 to 800 mV | 723.6 mV | ff_hot | 647.9 to 723.6 mV |
| stage_gain | 1.6 to 2.4 | 1.861 | ff_hot | 1.861 to 2.007 |

These come from `make signoff`. `signoff sim signoff/tia.toml trip --corner tt` gives 669.7 mV and a gain of 2.001 on the extracted stage, and the same with `--schematic` gives 669.8 mV and 2.011. The bench also prints the pole of the output node with the input driven ideally, 2.92 GHz extracted against 5.26 GHz on the schematic at tt. The stage's output node therefore carries about 1.8 times the schematic's capacitance, because the schematic has no drain junctions and no wiring.
