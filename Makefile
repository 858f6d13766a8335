SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SWEEPS := build/sweeps
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

.PHONY: modulator model decimator flow plots range bench unit signoff pending test crossed mismatch layout picture clean

modulator: layout
	$(SIGNOFF) sim signoff/lodsig.toml modulator --corner $(CORNER)

model: layout
	$(SIGNOFF) sim signoff/lodsig.toml model --corner $(CORNER)

decimator:
	bash bench/decimator.sh

flow:
	bash flow/run.sh

# the datasheet's plots from the run folders of a finished sign-off run, which also needs matplotlib
RUNS ?= build/signoff
plots:
	$(PYTHON) doc/plots.py $(RUNS)

bench: layout
	$(SIGNOFF) sim signoff/lodsig.toml $(BENCH) --corner $(CORNER)

layout: $(LAYOUT)/int1.gds

# magic carries on after an error in a script, so a layout counts only once its gds is written
$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT) && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT)/$*.log; exit 1; }

$(LAYOUT)/int1.gds: $(LAYOUT)/ota1.gds

# the committed picture of the drawn int1, through the klayout module of PYTHON_EXE
picture: $(LAYOUT)/int1.gds
	$(PYTHON_EXE) layout/picture.py $(LAYOUT)/int1.gds int1 doc/int1_layout.png 600

unit:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the short benches fill the cores while the
# modulator transients run, and each log is printed whole when all have finished
signoff: layout
	@mkdir -p build && rm -f $(patsubst signoff/%.toml,build/%.rc,$(CONFIGS))
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/$$name.log 2>&1; echo $$? > build/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/$$name.log; \
	  [ "$$(cat build/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

crossed: layout
	$(SIGNOFF) sim sweeps/crossed.toml int1_step int2_cm modulator comparator clocks --out $(SWEEPS)/crossed
	$(SIGNOFF) sim sweeps/range.toml modulator --corner slow,ss_1v62_85c --at dc_level=-0.75,0.75 --out $(SWEEPS)/max_input
	$(SIGNOFF) sim sweeps/range.toml modulator_tone --corner slow,ss_1v62_85c --at tone_amplitude=0.5 --at tone_frequency=17e3 --out $(SWEEPS)/tone

# the model's maximum stable input and largest linear tone at every corner and crossing
range: layout
	$(SIGNOFF) sim sweeps/range.toml model_range --corner tt,slow,fast --out $(SWEEPS)/range_locked
	$(SIGNOFF) sim sweeps/crossed.toml model_range --corner ss_1v62_85c,ff_1v98_m40c,ff_1v62_85c,tt_1v98_25c,ss_rc_low,ff_rc_high --out $(SWEEPS)/range_crossed

mismatch: layout
	$(SIGNOFF) sim sweeps/mismatch.toml modulator --corner slow --at dc_level=0.4 --samples 8 --out $(SWEEPS)/mismatch

clean:
	rm -rf build
