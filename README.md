# ocaline-sizer

ocaline-sizer sizes shunt-feedback transimpedance amplifiers for SKY130 at 1.2 V, tiles them from its own unit cells and netlists them, so that every figure can be proved in ngspice after Magic extraction. The first block is `tia3`, a three-stage self-biased inverter TIA for a 200 fF photodiode and a 100 fF load.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables and every netlist and layout that exists, checks the tables and the layouts, and signs everything off |
| `make test` | runs the Rust and Python tests, then `make` from a clean build folder |

`make` and `make test` first install what is missing (`scripts/install_deps.sh`), then build the Rust binary in release mode.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| Rust (cargo) | the `ocaline-sizer` binary |
| KLayout's Python module, in `$PYTHON_EXE` | `scripts/merge_gds.py` and `checks/layout_rules.py` |
| ngspice, Magic, Netgen | called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` means a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make` prints.

## gm/ID tables

The sizer reads its transistors from tables that ngspice builds from the kit's models. `make tables` runs `benches/gmid/sweep.sp` once for each corner of `signoff/tia_crossings.toml`, which includes the five locked corners and adds the seven crossings, so 12 runs in all, side by side over the cores and one ngspice thread each. `ocaline-sizer table CORNER` writes the run's model includes (the same files of the kit's combined library that signoff loads for that corner) and the drawn junctions into `build/tables/run/CORNER/`, runs the deck there, and writes `build/tables/DEVICE_CORNER.csv`. Each run loads the models once and sweeps every device in one nested `.dc`, with one instance for each gate length. From a clean tree `make tables` took 10 s on this machine's 8 cores and 30 s on two (`.ci/run` of commit 27a1a30 under `taskset -c 0,1`).

| device | L (um) | VGS (V) | VDS (V) | finger width | rows | size |
|---|---|---|---|---|---|---|
| `nfet_01v8_lvt` | 0.35, 0.5, 0.75, 1, 1.5, 2 | 0 to 1.275 | 0.025 to 1.275 | 2 um | 15,912 | 2.4 MB |
| `pfet_01v8_lvt` | 0.35, 0.5, 0.75, 1, 1.5, 2 | 0 to 1.275 | 0.025 to 1.275 | 4 um | 15,912 | 2.4 MB |
| `nfet_03v3_nvt` | 0.5, 0.6, 0.75, 0.9 | 0 to 3.3 | 0.025 to 3.3 | 2 um | 70,224 | 10.6 MB |

Both voltages step by 25 mV. For the PMOS they are VSG and VSD. VDS starts one step above zero, because at 0 V the drain current vanishes and gds/ID has no value. The kit models `nfet_03v3_nvt` only for L from 0.5 to 0.908 um, so its table stops at 0.9 um. Each instance carries the junction that one finger owns in the tiler's arrays, half of each contacted region between two gates: with the 0.28 um region of licon.1 and licon.11, AD = AS = 0.14 w um2 and PD = PS = w + 0.28 um. The finger widths are `table_w` in `tech/sky130.toml`, where `nfet_03v3_nvt` is marked as a device the tiler does not draw.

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

`gamma` follows the kit's noise model (BSIM4 tnoiMod = 1), S_id = 4kT (Vdseff / Id) ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2), with rnoia and rnoib read from the kit's model file for beta and theta. In the model both rise with (Vgsteff / EsatL)^2 times tnoia L and tnoib L, but ngspice does not report EsatL, so the table keeps their low-field values. That holds near the inverter's trip point and fails in strong inversion, as the comparisons below show.

`ocaline-sizer gmid DEVICE --corner C --l L --vgs V --vds V` prints every figure at one point, and `ocaline-sizer trip DESIGN --corner C` prints each stage's trip point, where the NMOS and PMOS currents (driver and load together) are equal at VIN = VOUT. Figures are linear in L, VGS and VDS between grid points, except the current density, which is interpolated as its logarithm. A grid point returns its row exactly, and a point outside the table is refused, never extrapolated.

`make check-tables` (`checks/gmid_compare.py`) compares the tables at tt with a separate ngspice run of single devices (`benches/gmid/point.sp`) at points between the grid lines, and the trip point of `designs/stage.toml` with an `.op` of its schematic with the input tied to the output (`benches/gmid/trip.sp`). ID/W and gm/ID come from `.op`, the three capacitances from the gate and drain currents of a 10 MHz `.ac`, and the noise coefficient from `.noise` at 100 MHz. These are its figures in `make check-tables` at commit 510e335.

| point | L, VGS, VDS | ID/W | gm/ID | cgg | cgd | cdd | gamma |
|---|---|---|---|---|---|---|---|
| `nfet_01v8_lvt` | 0.5, 0.6625, 0.6375 | -0.45 % | +0.19 % | +0.35 % | -0.05 % | -0.01 % | -1.05 % |
| `pfet_01v8_lvt` | 0.5, 0.6125, 0.5625 | -0.19 % | +0.10 % | +0.31 % | -1.93 % | -0.04 % | +0.88 % |
| `nfet_03v3_nvt` | 0.75, 0.1125, 1.0125 | -0.40 % | +0.21 % | +0.18 % | -0.07 % | +0.01 % | -1.07 % |
| `nfet_01v8_lvt_strong` | 0.35, 1.1875, 0.8875 | -0.04 % | +0.04 % | +1.51 % | -0.63 % | -0.03 % | -39.6 %, listed miss |
| `nfet_01v8_lvt_long_strong` | 2, 1.1875, 0.8875 | -0.03 % | +0.03 % | +0.50 % | -0.32 % | -0.04 % | -81.2 %, listed miss |
| `nfet_03v3_nvt_overdrive` | 0.75, 0.6125, 1.0125 | -0.03 % | +0.05 % | +0.54 % | -0.31 % | +0.02 % | -38.9 %, listed miss |
| `nfet_03v3_nvt_strong` | 0.6, 1.2125, 1.6375 | -0.01 % | +0.01 % | +0.69 % | -0.38 % | +0.07 % | -77.7 %, listed miss |
| limit | | 1 % | 1 % | 5 % | 5 % | 5 % | 10 % |

The trip point of the feasibility stage reads 669.22 mV from the tables and 669.76 mV from `.op`, within the 10 mV limit. A listed miss prints its figures and does not fail the check, and it stands in `signoff/pending` under `unbuilt:gmid:second_simulation`.

## Layout

The tiler reads a design file (`designs/*.toml`) and the kit's rules (`tech/sky130.toml`), and draws each cell into its own GDS file under `build/gds/cells/DESIGN/`. `make gds` merges each design's files into `build/gds/DESIGN.gds`.

| cell | contents |
|---|---|
| `nfet_array`, `pfet_array` | nf fingers of `nfet_01v8_lvt` or `pfet_01v8_lvt` with shared source and drain, one dummy finger at each end tied to the ring, inside a guard ring |
| `guard_ring` | a p+ tap ring in the substrate around NMOS, or an n+ tap ring in an n-well around PMOS, contacted all round to met1 |
| `stage` | a self-biased inverter (the driver) and its diode-connected load inverter, four arrays in their rings, with ports `in`, `out`, `vdd` and `vss` |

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

`designs/stage.toml` holds the feasibility sizing (driver 8/16 um, load 3.5/7 um, L = 0.35 um), and `designs/stage_sweep.toml` three stages at the edges of the domain.

The tiler accepts the following arrays, and refuses anything else with an error that names the design file and the key. A width or length off the 5 nm grid is refused, not rounded.

| key | accepted | set by |
|---|---|---|
| `device`, `nmos`, `pmos` | `nfet_01v8_lvt`, `pfet_01v8_lvt`, of the right channel type in a stage | `[device.*]` in `tech/sky130.toml` |
| `w` | 0.42 to 10 um on the 5 nm grid | diff/tap.2 and `tiler.w_max` |
| `l` | 0.35 to 2 um on the 5 nm grid | the device's `l_min` and `tiler.l_max` |
| `nf` | 1 to 32, or a list of counts for an array | the tiler |

Every array in that domain must be DRC-clean. `signoff/fingers.toml` holds a fixed sweep across it: four widths (0.42, 1.005, 5 and 10 um) crossed with four lengths (0.35, 0.685, 1 and 2 um) for both devices at 1, 2 and 32 fingers. It also holds 16 arrays of a random draw that failed DRC in `signoff run --only drc,lvs` at commit 7135820. Those arrays had vertices half a grid step off when L was an odd multiple of 5 nm, and NMOS arrays had gate contacts closer than 0.235 um to the p+ ring (licon.9 + psdm.5a). The same configuration holds three stages: one with a single 0.42 um finger in every array, one at L = 0.685 um with unequal counts and widths in each column, and one at L = 2 um with 10 um fingers and 32 in the driver. Only these sampled arrays and stages are shown clean, so a new width or length far from them is worth one `make signoff` run before it is used.

| target | writes |
|---|---|
| `make tables` | `build/tables/DEVICE_CORNER.csv` for every tabled device at every corner and crossing |
| `make check-tables` | passes, or names each table figure that differs from its single-device simulation by more than its limit |
| `make netlist` | `build/netlist/CELL.spice` |
| `make cells` | `build/gds/cells/DESIGN/CELL.gds` |
| `make gds` | `build/gds/DESIGN.gds` for `fingers`, `stage` and `stage_sweep` |
| `make check-layout` | passes, or names each array without a closed guard ring or a dummy finger at either end, in every merged and every cell file |
| `make signoff` | `build/signoff/NAME/report.json` for `signoff/fingers.toml` and `signoff/tia.toml` |

## Sign-off

`signoff/tia.limits.toml` is an exact copy of the locked specification, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` whenever the lock changes. `signoff/fingers.toml` holds both arrays at every finger count from 1 to 32 (w = 1 um, L = 0.35 um) and the sweep of the tiler's domain, 176 arrays in all, and the three stages of `designs/stage_sweep.toml`, at the five corners of the specification. Its scaling rows take the drain current of the extracted 32-finger array over 32 times that of the one-finger array, at VGS = VDS = vdd/2, and hold it within 0.97 to 1.03.

The worst scaling figures of `make signoff`, with R and C extracted, are these.

| row | worst | corner | range over the five corners |
|---|---|---|---|
| nfet_scaling | 0.9914 | ff_hot | 0.9914 to 0.9979 |
| pfet_scaling | 0.9740 | ff_hot | 0.9740 to 0.9919 |

The PMOS row is the tighter one. On the schematic at ff_hot (`signoff sim signoff/fingers.toml scaling --corner ff_hot --schematic`) it reads 0.9892, because the one-finger array has an odd count, so its right dummy sits on the drain and its leakage adds to the drain current of a single finger. The rest comes from the extracted wiring. A `make signoff` run with `bus_width = 0.8` in `tech/sky130.toml`, which doubles the source and drain buses, moved the extracted figure only from 0.9740 to 0.9746, so we keep 0.4 um.

`signoff/tia.toml` lists `tia3` with no layout yet, so its rows stand in `signoff/pending` until the block and its benches exist. It also lists `stage`, which goes through DRC, LVS and RC extraction, and two rows of our own on the extracted stage from `benches/trip.sp`. The bench sweeps the input to find where the output equals it, then holds the input there and takes the gain at 1 kHz. A gain of 2.4 gives the plan's loop 52 degrees of phase margin and 1.9 dB of peaking, and below 1.6 the loop gain of three stages leaves Z under 0.8 R_F, which the low end of R_F cannot carry into the window.

| row | limit | worst | corner | range over the five corners |
|---|---|---|---|---|
| stage_trip_point | 550 to 800 mV | 723.6 mV | ff_hot | 647.9 to 723.6 mV |
| stage_gain | 1.6 to 2.4 | 1.861 | ff_hot | 1.861 to 2.007 |

These come from `make signoff`. `signoff sim signoff/tia.toml trip --corner tt` gives 669.7 mV and a gain of 2.001 on the extracted stage, and the same with `--schematic` gives 669.8 mV and 2.011. The bench also prints the pole of the output node with the input driven ideally, 2.92 GHz extracted against 5.26 GHz on the schematic at tt. The stage's output node therefore carries about 1.8 times the schematic's capacitance, because the schematic has no drain junctions and no wiring.
