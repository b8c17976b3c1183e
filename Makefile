PYTHON ?= build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv check test signoff loop crossings clean

all: venv

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

loop: venv
	signoff sim signoff/titrel.toml loop --corner typ
	$(PYTHON) scripts/loop_post.py --data build/signoff/titrel.sim.loop/spec/loop/typ/loop.txt --plot doc/loop_residue.png

CROSSINGS := fast_hot_low,fast_cold_wcs,slow_hot_bcs

crossings: venv
	signoff sim crossings/titrel_crossings.toml input_track bias_start ota1_loop ota2_loop mdac_loop mdac_range \
		comparator_offset int1_trim --corner $(CROSSINGS) --samples 3 --out build/signoff/crossings

clean:
	rm -rf build
