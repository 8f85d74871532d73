# TOUSCA build: the search logic for d_cosim, the kit cells the benches include and the drawn core

PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
STDCELLS := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_2

COSIM := build/logic/tousca_sar_cosim.so
SAR_SOURCES := logic/tousca_sar.sv logic/tousca_sar_cosim.sv

.PHONY: all clean crossings
# drawn leaves, each from its own script layout/NAME.tcl
LEAVES := tousca_mirror_core tousca_ctrl_amp tousca_we_amp tousca_mirror tousca_buffer tousca_bias \
  tousca_trim_dac tousca_comparator
LEAF_GDS := $(patsubst %,build/layout/%.gds,$(LEAVES))
LEAF_MERGED := $(patsubst %,build/merged/%.spice,$(LEAVES))

all: $(COSIM) build/stdcells.spice build/tousca_core.spice $(LEAF_GDS) $(LEAF_MERGED) \
  build/model/tousca_channel.osdi

# xschem needs a config folder even in batch mode, and CI may run with an
# empty HOME, so it gets one under build/.
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
SYMBOLS := $(wildcard circuits/*.sym)

build/tousca_core.spice: circuits/tousca_core.sch $(SYMBOLS) circuits/xschemrc
	mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) xschem --rcfile circuits/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x \
	  -o build -N tousca_core.spice circuits/tousca_core.sch > build/xschem.log 2>&1
	grep -q '^\.subckt tousca_core ' $@

# vlnggen names its library after the first source's base name, which is
# empty for .sv files, so it lands as the hidden file .so and is renamed.
$(COSIM): $(SAR_SOURCES)
	mkdir -p build/logic
	rm -rf build/logic/_obj_dir build/logic/.so
	cd build/logic && ngspice vlnggen -- --top-module tousca_sar_cosim \
	  $(addprefix ../../,$(SAR_SOURCES)) > vlnggen.log 2>&1
	test -f build/logic/.so
	mv build/logic/.so $@

# channel model for ngspice
build/model/tousca_channel.osdi: model/tousca_channel.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

build/stdcells.spice: $(STDCELL_SPICE) scripts/extract_cells.tcl
	mkdir -p build
	tclsh scripts/extract_cells.tcl $(STDCELL_SPICE) $(STDCELLS) > $@.tmp
	mv $@.tmp $@

# Drawn blocks: each layout/NAME.tcl is a Magic script that places the kit's
# generated devices and writes build/layout/NAME.gds. Magic crashes with no
# HOME at all, so it gets the same stand-in as xschem.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p build/layout $(XSCHEM_HOME)
	rm -f $@
	HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# Each leaf is signed off on its extracted netlist with parallel fingers
# merged, which simulates about three times faster. signoff's own extraction
# names the nets as the schematic does, so the leaf's schematic and
# configuration are prerequisites as well as its GDS. signoff refuses a
# configuration whose extracted netlist is not there yet, so the extraction
# runs on a copy of the leaf's configuration without that key.
build/extracted/%.spice: build/layout/%.gds circuits/%.spice signoff/%.toml
	mkdir -p build/extracted
	grep -v '^extracted = ' signoff/$*.toml > build/extracted/$*.toml
	HOME=$(XSCHEM_HOME) signoff extract build/extracted/$*.toml $* > build/extracted/$*.log 2>&1 \
	  || { cat build/extracted/$*.log; exit 1; }
	test -s $@

.PRECIOUS: build/extracted/%.spice

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.tcl
	mkdir -p build/merged
	tclsh scripts/merge_fingers.tcl $< $@

# The picture of the drawn leaves in doc/ is committed: remake it after a
# layout change. KLayout's Python module lives in the EDA tools' own
# interpreter.
PYTHON_EXE ?= /opt/eda/bin/python3

doc/drawn_leaves.png: $(LEAF_GDS) scripts/render_layout.py
	$(PYTHON_EXE) scripts/render_layout.py $@ 960 $(LEAF_GDS)

# Crossing corners outside CI: every transistor bench at the corners of
# benches/crossings.toml, one log per bench in build/crossings/.
CROSSING_CORNERS := ff_hot_low,ff_passives_high,ss_passives_low
CROSSING_BENCHES := potential copy loops startup psr standby channel channel_ramp dac comparator

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || exit 1; \
	done
	grep -h '^row' build/crossings/*.log

# Records outside CI: transistor sweeps and model fits at the three corners,
# the supply split by block, the references' ripple, the trimmed offset over
# temperature with mismatch samples, and the model over the whole transfer,
# gathered into doc/records.rst and the data behind the datasheet's curves
# (build/records/data/).
RECORD_CORNERS := tt,ss_cold,ff_hot

records: all
	mkdir -p build/records
	signoff sim signoff/tousca.toml model --corner $(RECORD_CORNERS) --samples 0 \
	  --out build/records/model > build/records/model.log 2>&1
	tclsh scripts/split_supply.tcl build/tousca_core.spice build/records/tousca_core_split.spice
	for bench in transfer_sweep psr_sweep supply_split psr_band_split reference_tone offset_drift; do \
	  signoff sim benches/records.toml $$bench --corner $(RECORD_CORNERS) --samples 0 \
	    --out build/records/$$bench > build/records/$$bench.log 2>&1 || exit 1; \
	done
	signoff sim benches/records.toml offset_drift --corner $(RECORD_CORNERS) \
	  --out build/records/offset_drift_mismatch > build/records/offset_drift_mismatch.log 2>&1
	signoff sim benches/records.toml calibration_wave --corner tt --samples 0 \
	  --out build/records/calibration_wave > build/records/calibration_wave.log 2>&1
	tclsh scripts/calibration_sweep.tcl build/records
	tclsh scripts/make_records.tcl build/records doc/records.rst

# The datasheet's curves from the records, drawn by gnuplot, which is
# installed from the distribution when it is missing.
CURVES := doc/readout_transfer.png doc/gain_error.png doc/supply_rejection.png doc/calibration.png

curves:
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plot_curves.tcl build/records/data doc

# The search logic through the stock OpenROAD flow on sky130hd, into
# build/flow/. Prints the figures of the flow bench.
.PHONY: flow sar-bench sar-reset records curves
flow:
	tclsh benches/flow.tcl

# search logic around the channel model, as the sar_bench bench runs it
sar-bench: $(COSIM) build/model/tousca_channel.osdi
	tclsh benches/sar_bench.tcl

# reset test of the search logic in Icarus, as the sar_reset bench runs it
sar-reset:
	tclsh benches/sar_reset.tcl

clean:
	rm -rf build/logic build/model build/flow build/sar_bench build/sar_reset build/stdcells.spice build/tousca_core.spice build/layout \
  build/extracted build/merged
