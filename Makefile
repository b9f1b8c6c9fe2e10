# noshold: make targets. The sign-off command `signoff` is a tool that the project needs (it is on
# the machine's PATH); only its last line SIGNOFF PASS is signed off.
SHELL := /bin/bash
CONFIG := signoff/noshold.toml
PYTHON ?= python3

.PHONY: all requirements tables dac gds schematic merged picture plots rules sim check test signoff crossings clean

all: check

# the Python packages of requirements.txt, installed once into $(PYTHON): the stamp is named
# after that interpreter's path, so another Python gets its own install
PYTHON_KEY := $(shell $(PYTHON) -c "import hashlib, sys; print(hashlib.sha1(sys.executable.encode()).hexdigest()[:10])")
REQUIREMENTS := build/requirements-$(PYTHON_KEY).installed

requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -c "import sys; print(sys.executable)" > $@

# gm/ID and inverter-delay tables from ngspice sweeps in the kit's models (generated, committed)
tables: $(REQUIREMENTS)
	$(PYTHON) tables/gen_tables.py

# the trim DAC's netlist, typed out by its generator (committed)
dac:
	$(PYTHON) ip/nsh_trimdac.py ip/nsh_trimdac.sp

# the drawn blocks: GDS from the kit's PCells, one script a block (layout/CELL.py), the core's
# schematic with its subcircuits, the layout rules that the project measures itself, and the
# picture in doc/ (made by layout/picture.py). The kit's PCell library shares temporary files
# between processes, so each layout build gets a TMPDIR of its own.
DRAWN := nsh_core
CORE_SCHEMATIC := build/ip/nsh_core.sp
CORE_PARTS := ip/nsh_bootstrap.sp ip/nsh_follower.sp ip/nsh_core.sp

# the schematic that a drawn block is matched and merged against
schematic_of = $(if $(filter nsh_core,$(1)),$(CORE_SCHEMATIC),ip/$(1).sp)

gds: $(REQUIREMENTS)
	set -e; for cell in $(DRAWN); do \
	  mkdir -p build/tmp/$$cell; \
	  TMPDIR=$(CURDIR)/build/tmp/$$cell $(PYTHON) layout/$$cell.py build/gds/$$cell.gds; \
	done

schematic:
	mkdir -p $(dir $(CORE_SCHEMATIC))
	{ echo "* nsh_core with its subcircuits: made by make from $(CORE_PARTS), not edited by hand"; \
	  cat $(CORE_PARTS); } > $(CORE_SCHEMATIC)

# the drawn cells' netlists that every configuration simulates (their `extracted` key). signoff
# copies the project's netlist, never Magic's, where a cell has that key, so make extracts each
# cell through a copy of its own configuration without the key, build/extract/CELL.toml. Magic's
# flat netlist goes to build/magic/, and layout/merge_fingers.py writes each schematic instance's
# fingers as one device into build/merged/, which only this target writes. A failed match leaves
# no merged netlist, so no run simulates a stale one.
merged: gds schematic $(REQUIREMENTS)
	mkdir -p build/extract build/magic build/merged
	set -e; $(foreach cell,$(DRAWN),$(call extract_one,$(cell),$(call schematic_of,$(cell))))

define extract_one
rm -f build/merged/$(1).spice build/magic/$(1).spice build/extracted/$(1).spice; \
{ echo "# made by make (target merged) from signoff/$(1).toml, without its extracted key"; \
  grep -v '^extracted = ' signoff/$(1).toml; } > build/extract/$(1).toml; \
signoff extract build/extract/$(1).toml $(1); \
mv build/extracted/$(1).spice build/magic/$(1).spice; \
$(PYTHON) layout/merge_fingers.py build/magic/$(1).spice $(2) build/merged/$(1).spice \
  --cell $(1) || { rm -f build/merged/$(1).spice; exit 1; };
endef

rules: gds
	set -e; for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds --top $$cell; done

picture: gds
	$(PYTHON) layout/picture.py build/gds/nsh_core.gds doc/nsh_core_layout.png

# the datasheet's curves from the last whole run, into doc/ (needs matplotlib; CI does not run it)
plots:
	$(PYTHON) tools/plots.py build/signoff/noshold

# the whole circuit at typical: function, spectrum, settling, power and the model, figures printed
sim: merged
	signoff sim $(CONFIG) function sfdr settle power model --corner tt -j 4 --out build/sim

test: $(REQUIREMENTS)
	$(PYTHON) -m pytest -v tests

# tests, then the whole sign-off runs of the drawn core and of the macro; signoff/pending is
# printed; SIGNOFF FAIL fails the target
# (signoff exits non-zero on FAIL or ERROR; the last line must also be a verdict of PASS or OPEN)
signoff: merged
	@echo "--- signoff/pending (rows not met and parts not built yet) ---"; cat signoff/pending
	@mkdir -p build
	set -o pipefail; signoff run signoff/nsh_core.toml 2>&1 | tee build/signoff_core.log && \
	  tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN) '
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log && \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) '

check: test
	$(MAKE) rules
	$(MAKE) signoff

# outside CI: each block's shortest bench, and the pd and wake benches, at the crossings that the
# specification's ranges allow, corners in crossings/noshold.crossings.toml (results recorded in
# doc/design-notes.md, failures too); the slow cold crossing runs with the bench current 20 % high
XCONFIG := crossings/noshold.crossings.toml
XBENCHES := bootstrap headroom clockgen trimdac pd wake
crossings: merged
	mkdir -p build/crossings
	set -o pipefail; { \
	  signoff sim $(XCONFIG) $(XBENCHES) --corner ss_1v08_m40 --at ib=12u -j 4 --out build/crossings/ss_1v08_m40; \
	  for c in ff_1v32_m40 ff_1v08_85 ss_passives_bcs ff_passives_wcs; do \
	    signoff sim $(XCONFIG) $(XBENCHES) --corner $$c -j 4 --out build/crossings/$$c; done; \
	} 2>&1 | tee build/crossings/log.txt

clean:
	rm -rf build spec
