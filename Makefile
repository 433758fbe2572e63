# ocaline-sizer: tiles, netlists and signs off the SKY130 TIA cells

PYTHON ?= $(or $(PYTHON_EXE),python3)
SIZER := target/release/ocaline-sizer
DESIGNS := designs/fingers.toml designs/stage.toml designs/stage_sweep.toml designs/passives.toml designs/photodiode.toml
# blocks that are netlisted; the tiler draws tia3 whole and its stage, R_F and C_F alone,
# and leaves cs_stage undrawn
BLOCKS := designs/tia3.toml designs/cs_stage.toml
PARTS := designs/tia3.toml
SPECS := $(wildcard specs/*.toml)
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs) $(wildcard src/*/*.rs)
CONFIGS := signoff/fingers.toml signoff/passives.toml signoff/photodiode.toml signoff/tia.toml
MODEL_POINTS := $(wildcard benches/model/*.toml)
# every locked corner and every crossing
CORNERS := signoff/tia_crossings.toml
JOBS ?= $(shell nproc)

.PHONY: all deps photodiode tables check-tables check-lengths check-model size check-size bench-search check-distortion agreement check-rf-string check-rf-noise check-bench-rf check-bench-z check-photodiode study-photodiode-wiring veriloga check-veriloga symbol-check cells gds lef netlist check-layout signoff datasheet datasheet-update mc500 test clean

all: tables netlist gds lef check-model check-tables check-lengths size check-distortion check-size agreement check-rf-string check-rf-noise check-bench-rf check-bench-z check-photodiode study-photodiode-wiring veriloga check-veriloga symbol-check check-layout signoff datasheet

deps: build/.deps

build/.deps: scripts/install_deps.sh
	bash scripts/install_deps.sh
	@mkdir -p build && touch $@

$(SIZER): build/.deps $(SOURCES)
	cargo build --release --locked
	@touch $@

# one ngspice run a corner, each on one thread, side by side over the cores
tables: build/tables/.done

build/tables/.done: $(SIZER) benches/gmid/sweep.sp $(CORNERS) signoff/tia.limits.toml tech/sky130.toml
	rm -rf build/tables
	@mkdir -p build/tables
	start=$$(date +%s); \
	$(SIZER) corners $(CORNERS) | xargs -P $(JOBS) -I{} $(SIZER) table {} --corners $(CORNERS) --out build/tables || exit 1; \
	echo "tables: $$(ls build/tables/*.csv | wc -l) tables in $$(( $$(date +%s) - start )) s on $(JOBS) jobs"
	@touch $@

# the tables against single-device simulations and the stage's trip point
check-tables: tables netlist
	$(PYTHON) checks/gmid_compare.py --corner tt --corner ss --corner ff

# the tables against ngspice at every 5 nm of L between their tabled lengths
check-lengths: tables
	$(PYTHON) checks/gmid_lengths.py --corner tt --corner ss --corner ff

# the model against its sympy derivation and against ngspice .ac of the same linear circuits
check-model: $(SIZER)
	$(PYTHON) checks/derive_tia.py --sizer $(SIZER) $(MODEL_POINTS)
	$(PYTHON) checks/model_ac.py --sizer $(SIZER) --out build/model_ac $(MODEL_POINTS)

# the sizer's proposals; a missed row (exit 3) or a missed target of our own (exit 4)
# is printed and tolerated, since the committed designs are what the flow builds
size: tables
	for spec in $(SPECS); do \
	    name=$$(basename $$spec .toml); \
	    $(SIZER) size $$spec --out build/size > build/size_$$name.txt 2>&1; status=$$?; \
	    cat build/size_$$name.txt; \
	    case $$status in 0|3|4) ;; *) exit 1 ;; esac; \
	    echo "--- build/size/$$name.toml against designs/$$name.toml"; \
	    diff designs/$$name.toml build/size/$$name.toml && echo "size: $$name is as committed"; \
	done; true

# the sizer's THD estimate against ngspice .tran of the sizings in benches/distortion
check-distortion: size
	$(PYTHON) checks/distortion.py --sizer $(SIZER) --jobs $(JOBS) --out build/distortion benches/distortion/points.toml

# the impossible specification and the sizer's refusals, on the real tables
check-size: tables
	$(PYTHON) tests/sized.py

# the search's time a point on a grid the model accepts and on the same grid for a 1 pF
# source, which it cannot serve; a benchmark, outside make all
bench-search: tables
	$(PYTHON) scripts/search_benchmark.py --sizer $(SIZER) --out build/bench_search --jobs $(JOBS) \
	    specs/tia3.toml benches/search/tia3_1pf.toml

# the sizer's Z at 1 MHz and bandwidth against ngspice .ac of each proposal, at its spec's capacitances
agreement: size
	$(PYTHON) checks/agreement.py --sizer $(SIZER) --out build/agreement --corner tt --corner ss --corner ff \
	    $(foreach spec,$(SPECS),build/size/$(basename $(notdir $(spec))).json)

# tia3's R_F string, with and without rf_correction, and its C_F against the kit's formulas by hand
check-rf-string: netlist cells
	$(PYTHON) checks/rf_string.py build/netlist/tia3.spice tia3_rf --values build/netlist/tia3_values.spice \
	    --mim build/netlist/tia3.spice tia3_cf --out build/rf_string/schematic
	signoff extract signoff/passives.toml tia3_rf tia3_cf
	$(PYTHON) checks/rf_string.py build/extracted/tia3_rf.spice tia3_rf --values build/netlist/tia3_values.spice \
	    --mim build/extracted/tia3_cf.spice tia3_cf --out build/rf_string/extracted

# the body noise that the noise bench adds, run alone at 85 C and -40 C, against the kit's formulas by hand
check-rf-noise: netlist
	$(PYTHON) checks/rf_noise.py --values build/netlist/tia3_values.spice --out build/rf_noise

# R_F as the ac bench reads it on the extracted block at tt in the dark, with and without its
# correction, against the string by hand
check-bench-rf: netlist cells
	$(PYTHON) checks/bench_rf.py --values build/netlist/tia3_values.spice --out build/bench_rf

# the ac bench's transimpedance on the extracted block at tt in the dark against the model's Z0 of
# the committed design
check-bench-z: tables netlist cells
	$(PYTHON) checks/bench_z.py --spec specs/tia3.toml --design designs/tia3.toml --out build/bench_z

# the junction capacitance at 0.6 V of the default tile and of the single finger whose extracted
# current has an in-phase part, schematic and extracted, against the kit's formulas by hand
check-photodiode: netlist cells lef
	signoff extract signoff/photodiode.toml photodiode
	$(PYTHON) checks/photodiode.py build/netlist/photodiode.spice photodiode \
	    --values build/netlist/photodiode_values.spice --extracted build/extracted/photodiode.spice \
	    --out build/photodiode
	signoff extract signoff/photodiode.toml photodiode_single
	$(PYTHON) checks/photodiode.py build/netlist/photodiode_single.spice photodiode_single \
	    --values build/netlist/photodiode_values.spice --extracted build/extracted/photodiode_single.spice \
	    --out build/photodiode

# how much the anode's wiring adds to the junction, at tt, on the default tile at six finger
# lengths; the bound of 100 % only catches a broken extraction
WIRING_TILES := photodiode_l1p125 photodiode_l3p2 photodiode_l5p4 photodiode_l12 photodiode photodiode_l60
study-photodiode-wiring: netlist cells lef
	signoff extract signoff/photodiode.toml $(WIRING_TILES)
	for tile in $(WIRING_TILES); do \
	    $(PYTHON) checks/photodiode.py build/netlist/$$tile.spice $$tile \
	        --values build/netlist/photodiode_values.spice --extracted build/extracted/$$tile.spice \
	        --extracted-limit 100 --out build/photodiode_wiring || exit 1; \
	done

# the behavioural model of tia3, for benches that load it with osdi
veriloga: build/veriloga/tia3.osdi

build/veriloga/tia3.osdi: veriloga/tia3.va veriloga/tia3_fit.va
	@mkdir -p build/veriloga
	openvaf veriloga/tia3.va -o $@

# the model's |Z| at 1 MHz, bandwidth and sense against the extracted block's, both in the ac
# bench's arrangement at tt in the dark; the fit itself (veriloga/fit_tia3.py) is run by hand
check-veriloga: veriloga netlist cells
	signoff extract signoff/tia.toml tia3 -j $(JOBS)
	$(PYTHON) checks/veriloga.py --va veriloga/tia3.va --extracted build/extracted/tia3.spice --out build/veriloga/check

# tia3's xschem symbol in its testbench, on the extracted block at tt in the dark, against the
# ac bench's figures for the same block
symbol-check: netlist cells
	signoff extract signoff/tia.toml tia3 -j $(JOBS)
	$(PYTHON) checks/symbol_check.py --out build/symbol_check

# the block netlists, and the source and load that the tia benches read
netlist: $(SIZER) $(DESIGNS) $(BLOCKS) specs/tia3.toml tech/sky130.toml
	for design in $(DESIGNS) $(BLOCKS); do $(SIZER) netlist $$design --out build/netlist || exit 1; done
	$(SIZER) params specs/tia3.toml --out build/netlist/tia3_params.spice

# one folder of cell files a design, merged into build/gds/DESIGN.gds
cells: $(SIZER) $(DESIGNS) $(PARTS) tech/sky130.toml
	rm -rf build/gds/cells
	for design in $(DESIGNS) $(PARTS); do \
	    $(SIZER) layout $$design --out build/gds/cells/$$(basename $$design .toml) || exit 1; \
	done

gds: cells
	for design in $(DESIGNS) $(PARTS); do \
	    name=$$(basename $$design .toml); \
	    $(PYTHON) scripts/merge_gds.py build/gds/$$name.gds build/gds/cells/$$name/*.gds || exit 1; \
	done

# the photodiode tiles alone, for the spacing fault, which patches only the tiler
photodiode: $(SIZER) designs/photodiode.toml tech/sky130.toml
	rm -rf build/gds/cells/photodiode
	$(SIZER) layout designs/photodiode.toml --out build/gds/cells/photodiode
	$(PYTHON) scripts/merge_gds.py build/gds/photodiode.gds build/gds/cells/photodiode/*.gds

# one abstract a drawn cell, for the same designs as the cell files
lef: $(SIZER) $(DESIGNS) $(PARTS) tech/sky130.toml
	rm -rf build/lef
	for design in $(DESIGNS) $(PARTS); do $(SIZER) lef $$design --out build/lef || exit 1; done

check-layout: gds
	$(PYTHON) checks/layout_rules.py build/gds/*.gds build/gds/cells/*/*.gds

# OPEN exits 0 only while every failing item is on signoff/pending
signoff: netlist gds
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "--- signoff/pending"
	@cat signoff/pending

# doc/tia3.md and its plots from the last `make signoff`, which must leave build/signoff/tia.
# make datasheet writes a fresh copy under build/datasheet and fails where it differs from doc/
# in anything but the first line, which names the commit; make datasheet-update writes doc/
DATASHEET = $(PYTHON) scripts/datasheet.py --config signoff/tia.toml --run build/signoff/tia \
    --netlist build/netlist/tia3.spice --params build/netlist/tia3_params.spice

datasheet:
	rm -rf build/datasheet
	@mkdir -p build/datasheet
	start=$$(date +%s); \
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	$(DATASHEET) --commit $$commit --out build/datasheet --against doc || exit 1; \
	echo "datasheet: $$(( $$(date +%s) - start )) s"

datasheet-update:
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	$(DATASHEET) --commit $$commit --out doc

# the mismatch rows over 500 fixed-seed samples at tt on the extracted block, and doc/mc500.md
# from them; a study, outside make all. signoff sim exits 1 when a sample misses its row, which
# the report counts, so only its other exits stop here
MC500_SAMPLES := 500
MC500_SEED := 0
mc500: netlist gds lef
	rm -rf build/mc500
	@mkdir -p build/mc500
	start=$$(date +%s); \
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	version=$$(signoff --version) || exit 1; \
	signoff sim signoff/tia.toml op ac --samples $(MC500_SAMPLES) --corner tt --seed $(MC500_SEED) -j $(JOBS) \
	    --out build/mc500/signoff > build/mc500/sim.log 2>&1; status=$$?; \
	grep '^row ' build/mc500/sim.log; \
	case $$status in 0|1) ;; *) echo "mc500: signoff sim exited $$status, see build/mc500/sim.log" >&2; exit 1 ;; esac; \
	seconds=$$(( $$(date +%s) - start )); \
	echo "mc500: $(MC500_SAMPLES) samples in $$seconds s on $(JOBS) jobs"; \
	$(PYTHON) scripts/mc500_report.py --config signoff/tia.toml --run build/mc500/signoff --samples $(MC500_SAMPLES) \
	    --corner tt --seed $(MC500_SEED) --commit $$commit --signoff "$$version" --seconds $$seconds --jobs $(JOBS) \
	    --out doc/mc500.md

test: deps
	cargo test --release --locked
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) clean
	$(MAKE) all

clean:
	rm -rf build/gds build/lef build/netlist build/signoff build/tables build/gmid_check build/gmid_lengths build/model_ac build/size build/size_*.txt build/agreement build/distortion build/rf_string build/extracted build/bench_search build/photodiode build/rf_noise build/bench_rf build/bench_z build/photodiode_wiring build/mc500 build/veriloga build/symbol_check build/datasheet
