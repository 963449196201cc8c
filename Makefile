CELLS := $(sort $(notdir $(patsubst %/layout.py,%,$(wildcard cells/*/layout.py))))
VENV := .venv
PYTHON := $(VENV)/bin/python
UV := $(or $(shell command -v uv 2>/dev/null),build/tools/bin/uv)
# pyenv's shim for python3.12 fails unless 3.12 is selected, so its install folders are tried too.
PYTHON312 := $(firstword $(foreach candidate,python3.12 $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12),$(shell $(candidate) -c 'import sys; print(sys.executable) if sys.version_info[:2] == (3, 12) else None' 2>/dev/null)))

# Cells with devices are extracted and characterised; fill cells go into the Liberty by their area alone.
DEVICE_CELLS := $(sort $(foreach cell,$(CELLS),$(if $(shell grep -l '^M' cells/$(cell)/$(cell).cdl 2>/dev/null),$(cell))))
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(DEVICE_CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/fidra_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
BLOCK_RUN := build/block/sr8
BLOCK := $(BLOCK_RUN)/sr8.odb $(BLOCK_RUN)/sr8.def $(BLOCK_RUN)/sr8.gds
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# Each stage depends on the modules that its command imports, so that an edit to the QA script or a bench rebuilds
# nothing. tests/test_make.py holds these lists to the imports.
LAYOUT_SOURCES := $(wildcard fidra/layout/*.py) fidra/__init__.py fidra/cdl.py fidra/description.py fidra/lef.py fidra/reading.py \
	fidra/rules.py rules/sg13g2.yaml rules/fidra.yaml
CHAR_SOURCES := $(wildcard fidra/char/*.py) fidra/__init__.py fidra/corners.py fidra/description.py fidra/reading.py fidra/rules.py \
	fidra/spice.py
VERILOG_SOURCES := fidra/__init__.py fidra/liberty.py fidra/rules.py fidra/verilog.py

.PHONY: all venv gds lef extracted lib verilog block views rules qa qa-kit test clean

all: gds lef build/rules/sg13g2.yaml lib verilog block

venv: $(VENV)/done

# SET-UP
build/tools/bin/uv:
	python3 -m venv build/tools
	build/tools/bin/pip install --quiet uv

# The packages are compiled at install, because this machine sets PYTHONDONTWRITEBYTECODE and each process would
# otherwise compile ihp-gdsfactory's imports again (about 40 s).
$(VENV)/done: | $(if $(shell command -v uv 2>/dev/null),,build/tools/bin/uv)
	@test -n "$(PYTHON312)" || { echo "no Python 3.12 found: put python3.12 on PATH"; exit 1; }
	$(UV) venv --quiet --python $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet --compile-bytecode 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf pytest pyyaml
	VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet --compile-bytecode --no-deps ihp-gdsfactory==2.0.1
	touch $@

# RULE TABLE
rules:
	$(PYTHON) -m fidra.rules

build/rules/sg13g2.yaml: fidra/rules.py $(VENV)/done
	@mkdir -p $(@D)
	$(PYTHON) -m fidra.rules --out $@

# LAYOUT AND ABSTRACTS
gds: $(GDS)

lef: $(LEF) build/tech/fidra_site.lef

# The GDS and the LEF come from one process, so that ihp-gdsfactory is imported once.
$(GDS) $(LEF) build/tech/fidra_site.lef &: $(wildcard cells/*/layout.py cells/*/*.cdl cells/*/*.yaml) $(LAYOUT_SOURCES) $(VENV)/done
	$(PYTHON) -m fidra.layout.build $(CELLS) --lef build/lef/{cell}.lef --site build/tech/fidra_site.lef

# EXTRACTION AND LIBERTY
extracted: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*/*.cdl)
	signoff extract signoff/fidra.toml $(DEVICE_CELLS)

lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) $(wildcard cells/*/*.yaml) $(CHAR_SOURCES) signoff/fidra.limits.toml
	$(PYTHON) -m fidra.char $(CELLS) --lef build/lef/{cell}.lef --out build/lib/fidra_{corner}.lib --work build/char

# VERILOG MODELS
verilog: $(VERILOG)

$(VERILOG) &: build/lib/fidra_typ_1p20V_25C.lib $(wildcard cells/*/*.v) $(VERILOG_SOURCES)
	$(PYTHON) -m fidra.verilog --lib build/lib/fidra_typ_1p20V_25C.lib --out build/verilog/{cell}.v $(CELLS)

# ROUTED BLOCK
block: $(BLOCK)

# Each run starts in an empty folder, so that nothing of an earlier run is read. The flow reads the committed Liberty,
# which signoff's rebuilt check holds equal to the built one, so that a redrawn cell is placed and routed again without
# being characterised first. The Liberty serves only the flow's timing report.
$(BLOCK) &: block/flow.tcl block/merge.py $(wildcard block/sr8/*) $(GDS) $(LEF) build/tech/fidra_site.lef \
		$(CORNERS:%=lib/fidra_%.lib) $(VENV)/done
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	DESIGN=sr8 RUN_DIR=$(BLOCK_RUN) TECH_LEF=$(TECH_LEF) LEF_DIR=build/lef SITE_LEF=build/tech/fidra_site.lef LIB_DIR=lib \
		THREADS=$(shell nproc) openroad -exit -no_init -no_splash -log $(BLOCK_RUN)/flow.log block/flow.tcl
	$(PYTHON) block/merge.py $(BLOCK_RUN)/sr8.def --lef $(TECH_LEF) build/tech/fidra_site.lef $(LEF) --gds $(GDS) --out $(BLOCK_RUN)/sr8.gds

# COMMITTED VIEWS
# Copies the built LEFs, Liberty and Verilog models over the committed ones, which signoff's rebuilt check compares.
views: all
	for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	mkdir -p lib
	cp $(LIB) lib/

# HARDENING QA
qa: $(GDS) $(BLOCK_RUN)/sr8.gds
	$(PYTHON) -m fidra.qa.hardening $(CELLS) --block $(BLOCK_RUN)/sr8.gds

qa-kit: $(VENV)/done
	$(PYTHON) -m fidra.qa.hardening --kit --out doc/qa_sg13g2_stdcell.rst

# TESTS AND SIGN-OFF
test: all qa
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fidra.toml

clean:
	rm -rf build
