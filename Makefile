SHELL := /bin/bash
PYTHON ?= build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all venv check test signoff loop model crossings gds layout logic datasheet datasheet-runs clean

all: venv

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv gds logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

loop: venv
	signoff sim signoff/titrel.toml loop --corner typ
	$(PYTHON) scripts/loop_post.py --data build/signoff/titrel.sim.loop/spec/loop/typ/loop.txt --plot doc/loop_residue.png

model: venv gds
	signoff sim signoff/titrel.toml model --corner typ

CROSSINGS := fast_hot_low,fast_cold_wcs,slow_hot_bcs

crossings: venv gds
	signoff sim crossings/titrel_crossings.toml input_sample bias_start ota1_loop ota2_loop mdac_loop mdac_range \
		--corner $(CROSSINGS) --out build/signoff/crossings/blocks
	signoff sim crossings/titrel_crossings.toml comparator_offset int1_trim --corner $(CROSSINGS) --samples 2 \
		--out build/signoff/crossings/samples

# d_cosim's library of the rotation logic
# The shim lays the ports end to end in the order of vlnggen's headers, so that order is checked here.
# ngspice exits 0 when vlnggen fails, so the library itself is the test.
COSIM := build/logic/titrel_rotation_cosim.so
RTL := rtl/titrel_rotation.sv

logic: $(COSIM)

$(COSIM): rtl/titrel_rotation_cosim.v $(RTL)
	rm -rf build/logic/titrel_rotation_cosim_obj_dir $@
	mkdir -p build/logic
	cd build/logic && ngspice -- vlnggen ../../rtl/titrel_rotation_cosim.v $(addprefix ../../,$(RTL)) \
		> vlnggen.log 2>&1 || true
	@test -s $@ || (tail -20 build/logic/vlnggen.log; exit 1)
	@printf 'ctl 2 0\nt 29 0\n' | diff - <(sed -n 's/^VL_DATA([0-9]*,\([a-z]*\),\([0-9]*\),\([0-9]*\))$$/\1 \2 \3/p' \
		build/logic/titrel_rotation_cosim_obj_dir/inputs.h) || (echo "d_cosim inputs out of order"; rm -f $@; exit 1)
	@printf 'code 4 0\ns 29 0\nsb 29 0\n' | diff - <(sed -n 's/^VL_DATA([0-9]*,\([a-z]*\),\([0-9]*\),\([0-9]*\))$$/\1 \2 \3/p' \
		build/logic/titrel_rotation_cosim_obj_dir/outputs.h) || (echo "d_cosim outputs out of order"; rm -f $@; exit 1)

# the array is drawn again on every run, so a patched script always reaches its gds
# magic exits 0 after a script error, so the gds itself is the test
gds:
	mkdir -p build/layout
	rm -f build/layout/int1_array.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1_array.tcl < /dev/null > build/layout.log 2>&1
	@grep '^int1_array:' build/layout.log || (tail -20 build/layout.log; exit 1)
	@test -s build/layout/int1_array.gds

layout: gds
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/int1_array.gds -rd png=doc/int1_array.png

# the datasheet's runs, one at a time, each folder labelled with its command and commit in run.txt
MODEL_RUN ?= build/signoff/model_typ
TRIM_RUN ?= build/signoff/int1_trim_typ
BIAS_RUN ?= build/signoff/bias_start_typ
REVISION = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches scripts model signoff layout || \
	echo ' with local changes')

datasheet-runs: venv gds
	@status=0; \
	for run in "model $(MODEL_RUN)" "int1_trim $(TRIM_RUN) --samples 0" "bias_start $(BIAS_RUN)"; do \
		set -- $$run; folder=$$2; command="signoff sim signoff/titrel.toml $$1 --corner typ"; shift 2; \
		command="$$command$${*:+ $$*}"; \
		$$command --out $$folder || status=1; \
		echo "$$command, commit $(REVISION), $$(date -u +%F)" > $$folder/run.txt; \
	done; exit $$status

# the table takes every signoff output folder in SPEC_RUNS, each as CONFIG:FOLDER with its own run.txt
SPEC_RUNS ?= titrel:$(MODEL_RUN) titrel:$(BIAS_RUN)
FIGURES := $(PYTHON) scripts/datasheet_figures.py

datasheet: venv
	$(FIGURES) spectrum --run $(MODEL_RUN) --out doc/model_spectrum.png
	$(FIGURES) sndr-level --run $(MODEL_RUN) --out doc/model_sndr_level.png
	$(FIGURES) trim --run $(TRIM_RUN) --out doc/int1_trim.png
	$(FIGURES) bias --run $(BIAS_RUN) --out doc/bias_start.png
	$(FIGURES) timing --out doc/timing.png
	$(FIGURES) blocks --out doc/blocks.png
	$(PYTHON) scripts/spec_table.py --config signoff/titrel.toml --config signoff/int1_array.toml \
		--pending signoff/pending $(foreach run,$(SPEC_RUNS),--run $(subst :, ,$(run))) --out doc/spec_table.rst

clean:
	rm -rf build
