PYTHON_EXE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
LCVENV := build/lcvenv
CELLS := sabl_buf_1 sabl_xor2n_1

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

# STEP TIMES
# $(call timed,STEP,COMMAND) echoes the command, prints its wall time and exits with its status.
timed = @echo "=== $(1)"; echo '$(2)'; start=$$(date +%s); $(2); status=$$?; \
	echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv layouts lef extract characterise liberty lib verilog views crosscheck energy-crosscheck check \
	test signoff \
	lclayout-trial clean

all: layouts liberty verilog

# ENVIRONMENT
# The venv sees the system site packages because klayout comes with $(PYTHON_EXE).
$(VENV)/.done: pyproject.toml
	$(call timed,install,$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==8.3.4 && touch $@)

venv: $(VENV)/.done

# LAYOUTS AND LEF
layouts: $(VENV)/.done
	$(call timed,layouts,$(PYTHON) -m sabl.layout.generator $(addprefix cells/,$(CELLS)) --gds build/gds --lef build/lef)

lef: layouts
	cp build/lef/*.lef lef/

# CHARACTERISATION, LIBERTY AND VERILOG
# Liberty comes from the netlists that signoff extract writes, as signoff's own runs use them.
# The Verilog models take their specify delays from the committed typical Liberty, so after
# make lib run make views.
# The energy cross-checks and python -m sabl.energy --corner load each output with kit inverters,
# extracted here beside our cells; under signoff the benches get theirs from signoff.
extract: layouts
	$(call timed,extract,signoff extract signoff/sabl.toml && signoff extract signoff/sabl.toml sg13g2_inv_1)

# The runs take every core this process may use, unless JOBS says otherwise. nproc is no guide
# here: it follows OMP_NUM_THREADS, which is 1 for ngspice.
characterise: extract
	$(call timed,characterise,$(PYTHON) -m sabl.characterise $(if $(JOBS),--jobs $(JOBS)))

liberty: characterise
	$(call timed,liberty,$(PYTHON) -m sabl.liberty)

lib: liberty
	mkdir -p lib
	cp build/lib/*.lib lib/

verilog: $(VENV)/.done
	$(call timed,verilog,$(PYTHON) -m sabl.verilog)

views: verilog
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# SECOND SIMULATION
# Single-cell decks of every leakage state and of one arc's energy against the committed Liberty.
crosscheck: extract
	$(call timed,crosscheck,$(PYTHON) -m sabl.crosscheck && \
		$(PYTHON) -m sabl.crosscheck --corner slow_1p08V_125C)

# ENERGY BENCH CROSS-CHECKS
# Ideal loads on the rails against C VDD^2, and a Metal2 wire lengthened in a copy of the XOR's layout
# against the kit's per-area and per-length capacitance.
energy-crosscheck: extract
	$(call timed,energy crosscheck,$(PYTHON) -m sabl.energy_crosscheck $(if $(JOBS),--jobs $(JOBS)))

# CHECKS
test: $(VENV)/.done
	$(call timed,tests,$(PYTHON) -m pytest -q tests)

signoff: layouts liberty verilog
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
