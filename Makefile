# ----------------------------------------------------------------------------
# Makefile   yomdel build, characterisation and sign-off
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK = ihp-sg13g2

PYTHON3_12 ?= python3.12
VENV       ?= .venv
PYTHON     := $(VENV)/bin/python
SIGNOFF    ?= signoff
CONFIG     := signoff/yomdel.toml

CELLS      := mcml_buf
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)

.PHONY: venv cells views check-template study-load drc lvs pex test clean

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: scripts/make_venv.sh requirements.txt
	PYTHON3_12=$(PYTHON3_12) VENV=$(VENV) bash scripts/make_venv.sh
	touch $@

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS) $(LEF)

build/gds/%.gds: yomdel/cells/%.py yomdel/*.py | $(VENV)/.done
	@mkdir -p $(@D)
	$(PYTHON) -m yomdel.cell $* -o $@

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl yomdel/lef.py | $(VENV)/.done
	@mkdir -p $(@D)
	$(PYTHON) -m yomdel.lef $* $< $@

# Copies the rebuilt views over the committed ones, for review before a commit
views: cells
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

check-template: cells
	$(PYTHON) -m yomdel.template_check --lef-dir build/lef $(CELLS)

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

# Draws, extracts and simulates every candidate load; takes several minutes
study-load: | $(VENV)/.done
	$(PYTHON) -m yomdel.study.load

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

drc lvs pex: cells
	$(SIGNOFF) run $(CONFIG) --only $@

test: cells
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m yomdel.template_check $(CELLS)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
