PYTHON_EXE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
LCVENV := build/lcvenv
CELLS := sabl_buf_1 sabl_xor2n_1 sabl_and2n_1 sabl_xor2p_1 sabl_dff_1
# Kit cells of the energy benches: the load inverter and the reference XOR.
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
BENCH_CELLS := sabl_xor2n_1 sabl_and2n_1 sabl_xor2p_1 sabl_dff_1 sabl_buf_1 sg13g2_xor2_1

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

# BUILT FILES
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
MEASUREMENTS := $(foreach cell,$(CELLS),$(CORNERS:%=build/characterise/$(cell)/%.json))
BUILT_LIB := $(CORNERS:%=build/lib/sabl_%.lib)
FLIPFLOP := $(CORNERS:%=build/flipflop/sabl_dff_1/%.json)
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)

# SOURCES
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
PLACEMENTS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
FUNCTIONS := $(CELLS:%=cells/%/function.toml)
LAYOUT_CODE := sabl/tech.py sabl/cdl.py $(wildcard sabl/layout/*.py) $(wildcard sabl/layout/stages/*.toml)
CHARACTERISE_CODE := $(wildcard sabl/characterise/*.py)

# STEP TIMES
# $(call timed,STEP,COMMAND) echoes the command, prints its wall time and exits with its status.
# .ci/run reads the "=== STEP: N s" lines.
timed = @echo "=== $(1)"; echo '$(2)'; start=$$(date +%s); $(2); status=$$?; \
	echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv layouts lef extract characterise flipflop liberty lib verilog views crosscheck energy-crosscheck \
	energy-early check test signoff lclayout-trial clean

all: layouts liberty verilog

.DELETE_ON_ERROR:

# ENVIRONMENT
# The venv sees the system site packages because klayout comes with $(PYTHON_EXE).
$(VENV)/.done: pyproject.toml
	$(call timed,install,$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==8.3.4 && touch $@)

venv: $(VENV)/.done

# LAYOUTS AND LEF
# Each build step is a file target on its inputs, so that make check reuses a current build.
$(GDS) $(BUILT_LEF) &: $(SCHEMATICS) $(PLACEMENTS) $(LAYOUT_CODE) | $(VENV)/.done
	$(call timed,layouts,$(PYTHON) -m sabl.layout.generator $(addprefix cells/,$(CELLS)) --gds build/gds --lef build/lef)

layouts: $(GDS) $(BUILT_LEF)

lef: layouts
	cp build/lef/*.lef lef/

# EXTRACTION
# Liberty comes from the netlists that signoff extract writes, as signoff's own runs use them.
# The energy cross-checks and python -m sabl.energy --corner take the kit's cells of the benches
# from here too; under signoff the benches get theirs from signoff.
$(EXTRACTED) $(KIT_EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/sabl.toml
	$(call timed,extract,signoff extract signoff/sabl.toml && signoff extract signoff/sabl.toml $(KIT_CELLS))

extract: $(EXTRACTED) $(KIT_EXTRACTED)

# CHARACTERISATION, LIBERTY AND VERILOG
# The runs take every core this process may use, unless JOBS says otherwise. nproc is no guide
# here: it follows OMP_NUM_THREADS, which is 1 for ngspice.
$(MEASUREMENTS) &: $(EXTRACTED) $(FUNCTIONS) $(CHARACTERISE_CODE) signoff/sabl.limits.toml signoff/sabl.toml \
		| $(VENV)/.done
	$(call timed,characterise,$(PYTHON) -m sabl.characterise $(if $(JOBS),--jobs $(JOBS)))

characterise: $(MEASUREMENTS)

# The flip-flop's setup, hold and least pulse widths come from our own bench, since signoff does not
# simulate them; the Liberty writer takes them from its figures and the bench then reads them back.
$(FLIPFLOP) &: $(EXTRACTED) $(KIT_EXTRACTED) cells/sabl_dff_1/function.toml sabl/flipflop.py \
		$(CHARACTERISE_CODE) | $(VENV)/.done
	$(call timed,flipflop,$(PYTHON) -m sabl.flipflop $(if $(JOBS),--jobs $(JOBS)))

flipflop: $(FLIPFLOP)

$(BUILT_LIB) &: $(MEASUREMENTS) $(FLIPFLOP) $(FUNCTIONS) $(PLACEMENTS) sabl/liberty.py sabl/layout/template.py
	$(call timed,liberty,$(PYTHON) -m sabl.liberty && for corner in $(CORNERS); do \
		$(PYTHON) -m sabl.flipflop --check-liberty build/lib/sabl_$$corner.lib --corner $$corner || exit 1; done)

liberty: $(BUILT_LIB)

lib: liberty
	mkdir -p lib
	cp build/lib/*.lib lib/

# The Verilog models take their specify delays from the committed typical Liberty, so after
# make lib run make views.
$(BUILT_VERILOG) &: lib/sabl_typ_1p20V_25C.lib $(FUNCTIONS) sabl/verilog.py | $(VENV)/.done
	$(call timed,verilog,$(PYTHON) -m sabl.verilog)

verilog: $(BUILT_VERILOG)

views: verilog
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# SECOND SIMULATION
# Single-cell decks of every leakage state and of one arc's energy against the committed Liberty.
crosscheck: $(EXTRACTED) | $(VENV)/.done
	$(call timed,crosscheck,$(PYTHON) -m sabl.crosscheck && \
		$(PYTHON) -m sabl.crosscheck --corner slow_1p08V_125C)

# ENERGY BENCH CROSS-CHECKS
# Ideal loads on the rails against C VDD^2, and a Metal2 wire lengthened in a copy of the XOR's layout
# against the kit's per-area and per-length capacitance.
energy-crosscheck: $(EXTRACTED) $(KIT_EXTRACTED) $(GDS) | $(VENV)/.done
	$(call timed,energy crosscheck,$(PYTHON) -m sabl.energy_crosscheck $(if $(JOBS),--jobs $(JOBS)))

# EARLY-INPUT ENERGY RUNS
# Not part of check: they gate nothing. Each bench runs with inputs after CLK rises and with inputs
# valid before it, on the netlists of make extract; the figures go to build/energy-early/.
energy-early: $(EXTRACTED) $(KIT_EXTRACTED) | $(VENV)/.done
	@mkdir -p build/energy-early
	$(call timed,energy early,for corner in $(CORNERS); do for cell in $(BENCH_CELLS); do \
		$(PYTHON) -m sabl.energy $$cell --corner $$corner --early > build/energy-early/$$cell.$$corner.txt \
		|| exit 1; echo "wrote build/energy-early/$$cell.$$corner.txt"; done; done)

# CHECKS
# The flip-flop bench's test simulates with the driver cells and the load of make extract.
test: $(EXTRACTED) $(KIT_EXTRACTED) | $(VENV)/.done
	$(call timed,tests,$(PYTHON) -m pytest -q tests)

signoff: $(GDS) $(BUILT_LEF) $(BUILT_LIB) $(BUILT_VERILOG) | $(VENV)/.done
	$(call timed,signoff,signoff run signoff/sabl.toml)

check: test crosscheck energy-crosscheck signoff

# LCLAYOUT TRIAL
# Not part of check: it needs klayout below 0.30 in a venv of its own and takes minutes.
$(LCVENV)/.done:
	python3 -m venv $(LCVENV)
	$(LCVENV)/bin/pip install --quiet lclayout==0.0.18 klayout==0.29.12
	touch $@

lclayout-trial: $(LCVENV)/.done
	$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_buf_1
	$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_xor2n_1

clean:
	rm -rf build
