# Nouqad build, tests and sign-off
PYTHON ?= python3
JOBS ?= $(shell nproc)
# corners of the model record at once, one ngspice run each
RECORD_CORNERS ?= 4
CONFIG = signoff/nouqad.toml

.PHONY: all build gmid model test tt signoff symbol layout extracted critical coupling even-mode varactor noise buffer tank ramp density crossings crossings-extracted coupling-extracted lock lock-low-supply spread mismatch64 records kvco-stretch bank-study modes clean

all: build

build: gmid model extracted

gmid: build/gmid/.done

build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid
	touch $@

# Verilog-A model, compiled for ngspice
model: build/model/nouqad.osdi

build/model/nouqad.osdi: model/nouqad.va
	mkdir -p build/model
	openvaf model/nouqad.va -o $@

test:
	$(PYTHON) -m pytest -q tests

# the xschem symbol's test schematic, netlisted in batch mode into build/xschem
symbol:
	xschem -q -x -r -n -s --rcfile xschem/xschemrc -o build/xschem -N nouqad_test.spice xschem/nouqad_test.sch

# the whole circuit at the typical corner: frequency, amplitude, phase error, sequence, on the
# drawn core, which it extracts first
tt: extracted
	signoff sim $(CONFIG) tune --corner tt

signoff: build
	signoff run $(CONFIG)

# drawn cells: layout/CELL.tcl writes build/layout/CELL.gds (seq_detect.tcl also writes
# seq_input.gds, its input stage alone)
DRAWN = nouqad_core nouqad_buffer seq_detect
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	for cell in $(DRAWN); do $(MAGIC) layout/$$cell.tcl || exit 1; done

# Magic keeps every finger as a device, which makes a transient some 20 times slower, so the
# benches run on the extractions with parallel fingers merged
extracted: layout
	signoff extract signoff/nouqad_core.toml nouqad_core -D merged=
	signoff extract signoff/nouqad_buffer.toml nouqad_buffer -D merged=
	signoff extract signoff/seq_detect.toml seq_detect seq_input -D merged=
	mkdir -p build/merged
	for cell in nouqad_core nouqad_buffer seq_detect seq_input; do \
		$(PYTHON) scripts/merge_devices.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# picture of the drawn cells, placed as in the lead estimates, for the documents
.PHONY: layout-png plots
layout-png: layout
	$(PYTHON) scripts/floorplan.py
	$(PYTHON) scripts/layout_png.py build/layout/nouqad_plan.gds doc/nouqad_layout.png

# datasheet plots, from results/model_tuning.csv, results/mismatch_64.md, the phase row of the
# last whole sign-off run in build/signoff/nouqad, and a startup run of their own
plots: extracted layout-png
	$(PYTHON) scripts/plots.py --core build/merged/nouqad_core.spice --out doc

# design studies, recorded in results/
# tail current sweep of the kicked start on the drawn core, about 1.5 CPU-hours
critical: extracted
	$(PYTHON) scripts/critical_current.py --jobs $(JOBS) --core build/merged/nouqad_core.spice

coupling: results/coupling.md
even-mode: results/even_mode.md
varactor: results/varactor.txt
noise: results/tank_noise.txt
buffer: results/buffer.txt
tank: results/tank_ac.txt
ramp: results/ramp_vs_op.txt
density: results/density.md
lock: results/lock_sensitivity.md
lock-low-supply: results/lock_low_supply.md
spread: results/mismatch_spread.md
mismatch64: results/mismatch_64.md
records: results/model_tuning.md
crossings: results/crossings.md
crossings-extracted: results/crossings_extracted.md
coupling-extracted: results/coupling_extracted.md
kvco-stretch: results/kvco_stretch.md
bank-study: results/bank_study.md
modes: results/mode_changes.md

results/coupling.md: benches/coupling.sp benches/phase.sp scripts/coupling.py circuit/*.spice
	$(PYTHON) scripts/coupling.py --jobs $(JOBS) --out $@

results/coupling_extracted.md: benches/coupling.sp benches/phase.sp scripts/coupling.py circuit/*.spice extracted
	$(PYTHON) scripts/coupling.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --out $@

# the kicked start on the drawn core and on variants of its control feed and z termination
results/even_mode.md: benches/startup.sp scripts/even_mode.py circuit/*.spice extracted
	$(PYTHON) scripts/even_mode.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --out $@

results/varactor.txt: benches/varactor_cv.sp benches/harness.spice circuit/lc_core.spice circuit/tail.spice
	$(PYTHON) scripts/study.py --deck benches/varactor_cv.sp --corners ss_cold ff_cold --keep "capacitance_pf|vdev|tap_" --out $@

results/tank_noise.txt: benches/tank_noise.sp circuit/*.spice
	$(PYTHON) scripts/study.py --deck benches/tank_noise.sp --corners tt ss_hot ff_cold --keep "noise_" --out $@

results/tank_ac.txt: benches/tank_ac.sp circuit/*.spice
	$(PYTHON) scripts/study.py --deck benches/tank_ac.sp --corners tt ss_hot ss_cold ff_cold --keep "tank_peak_ghz" --out $@

results/ramp_vs_op.txt: benches/tune.sp benches/startup.sp circuit/*.spice
	$(PYTHON) scripts/ramp_vs_op.py

results/buffer.txt: benches/buffer.sp circuit/nouqad_buffer.spice circuit/tail.spice
	$(PYTHON) scripts/study.py --deck benches/buffer.sp --corners tt ss_hot ss_cold ff_cold --keep "^(out_peak|in_peak|delay_ps|duty|out_high|out_low|i_buffer_ma) =" --out $@

results/density.md: benches/density.sp benches/harness.spice benches/mixer_load.spice scripts/density.py circuit/*.spice
	$(PYTHON) scripts/density.py --out $@

results/crossings.md: benches/phase.sp benches/harness.spice benches/mixer_load.spice scripts/crossings.py circuit/*.spice
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --out $@

results/crossings_extracted.md: benches/phase.sp benches/harness.spice benches/mixer_load.spice scripts/crossings.py circuit/*.spice extracted
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --dir build/crossings_extracted --out $@

# studies on the extracted core, which make extracted builds from the layout first
results/lock_sensitivity.md: benches/phase.sp scripts/lock_sensitivity.py circuit/*.spice extracted
	$(PYTHON) scripts/lock_sensitivity.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --out $@

# the lock every 0.05 V over the top of the band at ff, 1.7 V, 0 C, res and cap low
results/lock_low_supply.md: benches/phase.sp scripts/lock_sensitivity.py circuit/*.spice extracted
	$(PYTHON) scripts/lock_sensitivity.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --corners ff_cold_1v7 --controls 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 --out $@

# phase error over 30 mismatch seeds, at each corner's control of weakest lock in the lock record
results/mismatch_spread.md: benches/phase.sp scripts/mismatch_spread.py circuit/*.spice results/lock_sensitivity.md extracted
	$(PYTHON) scripts/mismatch_spread.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --weakest-from results/lock_sensitivity.md --out $@

# 64 seeds at the weakest lock of the whole record, every seed listed
results/mismatch_64.md: benches/phase.sp scripts/mismatch_spread.py circuit/*.spice results/lock_sensitivity.md extracted
	$(PYTHON) scripts/mismatch_spread.py --jobs $(JOBS) --core build/merged/nouqad_core.spice --samples 64 --every --weakest-from results/lock_sensitivity.md --weakest-of-all --out $@

# the model over the whole control range at every corner, with transistor points, its Kvco and
# its phase noise over the band (results/phase_noise.md)
results/model_tuning.md: model/nouqad.va nouqad/model.py scripts/model_records.py benches/model_*.sp circuit/*.spice extracted
	$(PYTHON) scripts/model_records.py --core build/merged/nouqad_core.spice --jobs $(RECORD_CORNERS) --out results/model_tuning --noise-out results/phase_noise

# Kvco over 0.3 to 1.5 V with the bank's control level-shifted or the bank turned round,
# on copies of the circuit (drawn core with a shifter in front, one bank side on the schematic)
results/kvco_stretch.md: scripts/kvco_stretch.py benches/tune.sp benches/harness.spice results/model_tuning.csv circuit/*.spice extracted
	rm -f build/kvco_stretch/parts.json
	$(PYTHON) scripts/kvco_stretch.py --parts transfer cv --cv-corners tt ss_cold ff_cold
	$(PYTHON) scripts/kvco_stretch.py --parts noise tune --tune-shifter native --tune-corners tt ss_cold ss_hot ff_cold
	$(PYTHON) scripts/kvco_stretch.py --parts tune --tune-shifter follower --tune-corners tt ss_cold
	$(PYTHON) scripts/kvco_stretch.py --parts tune --tune-shifter native --tune-label fine --tune-corners ss_cold \
		--tune-controls 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5

# varactor banks with more groups and taps from iref, on copies of the schematic circuit: a C-V
# screen of single groups, every candidate at tt, five at the other corners and pushing at tt, two
# ngspice runs at once (about three CPU-hours)
results/bank_study.md: scripts/bank_study.py benches/tune.sp benches/pushing.sp benches/harness.spice benches/mixer_load.spice circuit/*.spice
	rm -f build/bank_study/parts.json
	$(PYTHON) scripts/bank_study.py --parts screen tune --corners tt --jobs 2 --out $@
	$(PYTHON) scripts/bank_study.py --parts tune --candidates baseline three_reference three_raised three_ladder three_tracking --corners ss_hot ss_cold ff_cold --jobs 2 --out $@
	$(PYTHON) scripts/bank_study.py --parts pushing --candidates baseline three_reference three_ladder three_lvt three_tracking --jobs 2 --out $@

clean:
	rm -rf build

# pd stepped with the supply up: a stop in quadrature, two wakes 500 ns apart, and a wake at each
# corner's slowest start control, on the drawn core, about 25 CPU-minutes
results/mode_changes.md: scripts/mode_changes.py benches/modes.sp benches/wake.sp benches/harness.spice circuit/*.spice | extracted
	$(PYTHON) scripts/mode_changes.py --core build/merged/nouqad_core.spice --jobs 4 --out $@
