# Diamble

CONFIG  := signoff/diamble.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CELLS   := core lo_buffer if_buffer bias
DATASHEET := datasheet/datasheet.toml
BENCHES := convert noise match compress supply leak model package_match package_convert op off turn_on
OSDI    := build/model/diamble.osdi
PDK_ROOT ?= /opt/pdk
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup layout straps lef model model-check model-faults picture test signoff $(BENCHES:%=sim-%) readme views crossings headroom levers package ground-sweep noise-budget noise-check datasheet clean

# Run every bench at typical and print signoff's table for each
all: setup layout lef model $(BENCHES:%=sim-%)

# Draw the four cells from the kit's PCells, then the macro that places and joins them
layout:
	for cell in $(CELLS) diamble; do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# Rewrite the package bench's include of the macro's supply straps, which a test holds to the drawing
straps: layout
	$(KLAYOUT_PYTHON) layout/diamble.py --straps spice/package_straps.sp

# Write the macro's LEF abstract from its GDS with Magic
lef: layout
	mkdir -p build/lef
	rm -f build/lef/diamble.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl \
		> build/lef/magic.log 2>&1 || { echo "lef: magic failed, see build/lef/magic.log"; exit 1; }
	@test -s build/lef/diamble.lef || { echo "lef: magic wrote no build/lef/diamble.lef, see build/lef/magic.log"; exit 1; }
	@echo "lef: wrote build/lef/diamble.lef"

# Compile the Verilog-A model
model: $(OSDI)

$(OSDI): model/diamble.va
	mkdir -p $(@D)
	openvaf $< -o $@

# Run the model's two-tone test on the transistors at every corner, too long for CI
# A corner whose bench stops is kept as a miss, and the verification page names it.
model-check: layout model
	rm -rf build/model/check
	mkdir -p build/model/check
	echo tt slow_cold slow_hot fast_cold fast_hot | xargs -n 1 -P $(or $(MODEL_CHECK_JOBS),5) sh -c '\
		echo "model-check: two tones on the transistors at $$0"; \
		signoff sim -j 1 model/check.toml two_tone --corner $$0 --out build/model/check/$$0 \
			> build/model/check/$$0.log 2>&1 || echo "model-check: $$0 failed, see build/model/check/$$0.log"'

# Run the model bench at every corner under each planted circuit fault, each in a patched copy, outside CI
# A fault makes signoff sim exit 1 on the rows that it misses, so the target checks the printed figures instead.
model-faults: layout model
	$(PYTHON) tools/model_faults.py prepare
	$(PYTHON) tools/model_faults.py runs | xargs -n 2 -P $(or $(MODEL_FAULT_JOBS),5) sh -c '\
		echo "model-faults: model bench under $$0 at $$1"; \
		cd build/model/faults/$$0/tree && signoff sim -j 1 signoff/diamble.toml model --corner $$1 --out build/model_runs/$$1 \
			> ../$$1.log 2>&1; echo $$? > ../$$1.status'
	$(PYTHON) tools/model_faults.py check

# Render each drawn cell for the documents
picture: layout
	for cell in $(CELLS) diamble; do $(KLAYOUT_PYTHON) layout/picture.py $$cell || exit 1; done

# A static pattern rule, since make applies no implicit rule to a phony target
$(filter-out sim-op,$(BENCHES:%=sim-%)): sim-%:
	signoff sim $(CONFIG) $* --corner tt
	@cat build/signoff/diamble.sim.$*/spec/table.md; echo

sim-op:
	signoff sim $(CONFIG) op --corner tt
	@grep '^|' build/signoff/diamble.sim.op/spec/op/tt/command.log; echo

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off of every drawn cell and of the mixer
test: setup layout lef model
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

# Run every configuration in signoff/, and fail if any fails
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

# Run the benches on the schematic, with the core alone extracted and with every cell extracted under the schematic
# top level, at every corner, for the side-by-side table
# A row missed on these views does not stop the target, because only the macro extracted is signed off; a bench that stopped leaves no figures, and `make readme` then fails on them.
views: layout
	rm -rf build/views
	$(PYTHON) tools/readme_table.py view-runs | xargs -n 4 -P $(or $(VIEW_JOBS),4) sh -c '\
		case $$0 in schematic) view="--schematic";; cells) view="-D macro=core";; \
			core) view="-D macro=core -D lo_buffer_gds= -D if_buffer_gds= -D bias_gds=";; esac; \
		mkdir -p build/views/$$0/$$1; echo "views: $$2 at $$1, $$0"; \
		signoff sim -j 1 $(CONFIG) $$2 --corner $$1 --samples $$3 $$view --out build/views/$$0/$$1/$$2 \
			> build/views/$$0/$$1/$$2.log 2>&1 || echo "views: $$2 at $$1, $$0, missed a row or stopped, see build/views/$$0/$$1/$$2.log"'

# Rewrite the README's results from the last whole run, the schematic runs and the typical operating point
readme: sim-op
	$(PYTHON) tools/readme_table.py build/signoff/diamble build/signoff/diamble.sim.op README.md doc/verification.md

# Run the mixer's short benches and each cell's own bench once at each range crossing, outside CI, and write doc/crossings.md
# Each run keeps its own --out folder, and its exit status beside it for the report.
crossings: layout
	rm -rf build/crossings
	$(PYTHON) tools/crossings.py runs | xargs -n 3 -P $(or $(CROSSINGS_JOBS),4) sh -c '\
		mkdir -p build/crossings/$$0; echo "crossings: $$1 at $$0"; \
		signoff sim -j 1 $$2 $$1 --corner $$0 --out build/crossings/$$0/$$1 \
			> build/crossings/$$0/$$1.log 2>&1; \
		echo $$? > build/crossings/$$0/$$1.status'
	$(PYTHON) tools/crossings.py report

# Run the package benches at every corner with both ground floorplans, each with vcc bonded and ideal, and
# with decoupling at the core at tt, outside CI, and write their tables into doc/verification.md and the
# package table into doc/datasheet.md
# A run that misses a row still prints its figures, and the report reads those. SIM_FLAGS adds signoff
# options to every run (-D bias_gds= for the bias's schematic), and the tables name them.
package: layout
	rm -rf build/package
	$(PYTHON) tools/package_report.py runs | xargs -n 6 -P $(or $(PACKAGE_JOBS),2) sh -c '\
		mkdir -p build/package/$$0/$$1; echo "package: $$1 at $$2, $$0"; \
		signoff sim -j 1 $(CONFIG) $$1 --corner $$2 -D package_straps=$$3 -D package_vcc=$$4 -D package_decap_pf=$$5 $(SIM_FLAGS) \
			--out build/package/$$0/$$1/$$2 > build/package/$$0/$$1/$$2.log 2>&1; echo $$? > build/package/$$0/$$1/$$2.status'
	SIM_FLAGS="$(SIM_FLAGS)" $(PYTHON) tools/package_report.py write doc/verification.md
	SIM_FLAGS="$(SIM_FLAGS)" $(PYTHON) tools/package_report.py write doc/datasheet.md package

# Sweep the inductance of every gnd bond from 0 to 1.5 nH on the package bench at each corner, with the drawn
# floorplan and with the top-edge pin alone, outside CI, and write the largest that keeps S11 at -10 dB
# into doc/verification.md and doc/datasheet.md; SIM_FLAGS as for the package target
ground-sweep: layout
	rm -rf build/ground_sweep
	$(PYTHON) tools/package_report.py sweep-runs | xargs -n 2 -P $(or $(SWEEP_JOBS),2) sh -c '\
		mkdir -p build/ground_sweep/$$0; echo "ground-sweep: $$0 at $$1"; \
		signoff sim -j 1 package/ground_sweep.toml ground_sweep --corner $$1 -D package_straps=$$0 $(SIM_FLAGS) \
			--out build/ground_sweep/$$0/$$1 > build/ground_sweep/$$0/$$1.log 2>&1 \
			|| { echo "ground-sweep: $$0 at $$1 failed, see build/ground_sweep/$$0/$$1.log"; exit 255; }'
	SIM_FLAGS="$(SIM_FLAGS)" $(PYTHON) tools/package_report.py write-sweep doc/verification.md
	SIM_FLAGS="$(SIM_FLAGS)" $(PYTHON) tools/package_report.py write-sweep doc/datasheet.md

# Run the noise bench once at each corner and write doc/noise_budget.md
noise-budget: layout
	rm -rf build/noise
	mkdir -p build/noise
	$(PYTHON) tools/noise_budget.py corners | xargs -n 1 -P $(or $(NOISE_JOBS),5) sh -c '\
		echo "noise-budget: noise at $$0"; \
		signoff sim -j 1 $(CONFIG) noise --corner $$0 --out build/noise/$$0 \
			> build/noise/$$0.log 2>&1 || { echo "noise-budget: noise at $$0 failed, see build/noise/$$0.log"; exit 255; }'
	$(PYTHON) tools/noise_budget.py write

# Check the source's share against a seeded transient at tt, outside CI, and rewrite doc/noise_budget.md
noise-check: layout
	@test -f build/noise/tt/spec/noise/tt/command.log || { echo "noise-check: run make noise-budget first, for the estimate at tt"; exit 1; }
	rm -rf build/noise_check
	@echo "noise-check: source noise transient at tt"
	signoff sim -j 1 noise/noise_check.toml noise_check --corner tt --out build/noise_check \
		> build/noise_check.log 2>&1 || { echo "noise-check: the transient failed, see build/noise_check.log"; exit 1; }
	$(PYTHON) tools/noise_budget.py write

# Read the capacitance on the quad emitters at an LO crossing at each corner, outside CI, and write the
# headroom analysis of doc/verification.md from it and from the last whole run
headroom: layout
	rm -rf build/headroom
	mkdir -p build/headroom
	$(PYTHON) tools/headroom.py corners | xargs -n 1 -P $(or $(HEADROOM_JOBS),5) sh -c '\
		echo "headroom: crossing at $$0"; \
		signoff sim -j 1 headroom/crossing.toml crossing --corner $$0 --out build/headroom/$$0 \
			> build/headroom/$$0.log 2>&1 || { echo "headroom: crossing at $$0 failed, see build/headroom/$$0.log"; exit 255; }'
	$(PYTHON) tools/headroom.py build/signoff/diamble doc/verification.md

# Run the headroom levers on edited copies of the last whole run's extracted netlists, outside CI,
# and write their table in doc/verification.md
levers:
	rm -rf build/levers
	$(PYTHON) tools/levers.py runs | xargs -n 3 -P $(or $(LEVER_JOBS),5) $(PYTHON) tools/levers.py run build/signoff/diamble
	$(PYTHON) tools/levers.py write build/signoff/diamble doc/verification.md

# Sweep S11 at typical, render the core and write the datasheet from the last whole run
datasheet: layout lef
	rm -rf build/datasheet
	signoff sim $(DATASHEET) s11_sweep --corner tt --out build/datasheet/s11_sweep
	for cell in $(CELLS) diamble; do $(KLAYOUT_PYTHON) layout/picture.py $$cell || exit 1; done
	$(PYTHON) tools/datasheet.py build/signoff/diamble

clean:
	rm -rf build
